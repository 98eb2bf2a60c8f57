"""Tests of the passive-corner gain bench"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import capgain  # noqa: E402
from spicerun import MeasurementError, figures  # noqa: E402

TYPICAL = """.include kit/continuous/parameters_fet_tt.spice
.include kit/continuous/parameters_res_nom.spice
.include kit/continuous/parameters_cap_nom.spice
.include kit/rescap/res_typical__cap_typical.spice
.temp 27
"""


# swap both passives to one side
@pytest.mark.parametrize("side", ["high", "low"])
def test_swap_names_one_side(side):
    header = capgain.passive_corner(TYPICAL, side)
    assert f"parameters_res_{side}" in header and f"parameters_cap_{side}" in header
    assert f"res_{side}__cap_{side}.spice" in header
    assert "_nom" not in header and "typical" not in header
    assert "parameters_fet_tt" in header


# refuse a header of another transistor corner
def test_swap_refuses_slow_header():
    with pytest.raises(MeasurementError):
        capgain.passive_corner(TYPICAL.replace("fet_tt", "fet_ss"), "high")


# refuse a header whose passives are already swapped
def test_swap_refuses_missing_passive():
    with pytest.raises(MeasurementError):
        capgain.passive_corner(TYPICAL.replace("res_typical__cap_typical", "res_high__cap_high"), "low")


# drop the cell files and title, keep the rest
def test_deck_body_reads_given_netlist():
    text = "title\n.include $ROOT/spice/csa.spice\nvdd vdd 0 {vdd}\n.include $ROOT/bench/extra.spi\n.end\n"
    body = capgain.deck_body(text, "/tmp/cells.spice")
    assert body.startswith(".include /tmp/cells.spice\n")
    assert "spice/csa.spice" not in body and "title" not in body
    assert "vdd vdd 0 {vdd}" in body
    assert f"{capgain.ROOT}/bench/extra.spi" in body


# read a figure, and fail on a missing, repeated or garbled one
def test_figures_known_value():
    assert figures("x\npeak_mv_per_fc = 181.5\n", ["peak_mv_per_fc"]) == {"peak_mv_per_fc": 181.5}


@pytest.mark.parametrize("text", ["", "peak_mv_per_fc = 1\npeak_mv_per_fc = 2\n", "peak_mv_per_fc = abc\n",
                                  "peak_mv_per_fc = nan\n", "peak_mv_per_fc = 1e9\n"])
def test_figures_bad_output_fails(text):
    with pytest.raises(MeasurementError):
        figures(text, ["peak_mv_per_fc"])
