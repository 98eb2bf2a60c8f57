"""Tests of the gm/ID table lookup on a small synthetic table"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gmid  # noqa: E402

LENGTHS = [0.5, 2.0]


def write_table(folder):
    """A device whose ID/W is 1 uA/um times (30 - gm/ID) / L and whose VGS is 1.2 - gm/ID / 50."""
    arrays = {}
    for length in LENGTHS:
        gm_id = np.linspace(30.0, 2.0, 57)
        key = f"L{length:g}"
        arrays[f"{key}_GM_ID"] = gm_id
        arrays[f"{key}_ID_W"] = 1e-6 * (30.0 - gm_id) / length
        arrays[f"{key}_VGS"] = 1.2 - gm_id / 50.0
        for ratio in ("GM_CGG", "GM_GDS", "CGG_W"):
            arrays[f"{key}_{ratio}"] = np.ones_like(gm_id)
    np.savez(folder / "synthetic.npz", lengths=np.array(LENGTHS), vds=0.6, **arrays)


@pytest.fixture
def table(tmp_path, monkeypatch):
    """Point the lookup at the synthetic table."""
    write_table(tmp_path)
    monkeypatch.setattr(gmid, "TABLES", tmp_path)
    return "synthetic"


# read a known value at a swept length
@pytest.mark.parametrize("length, expected", [(0.5, 40e-6), (2.0, 10e-6)])
def test_known_current_density(table, length, expected):
    assert gmid.lookup(table, "ID_W", 10.0, length) == pytest.approx(expected, rel=1e-6)


# read a value that does not depend on length
def test_known_gate_voltage(table):
    assert gmid.lookup(table, "VGS", 15.0, 1.0) == pytest.approx(0.9, abs=1e-9)


# interpolate in log L between the two lengths
def test_length_interpolation(table):
    middle = gmid.lookup(table, "ID_W", 10.0, 1.0)
    assert middle == pytest.approx(25e-6, rel=1e-6)
    assert gmid.lookup(table, "ID_W", 10.0, 0.5) > middle > gmid.lookup(table, "ID_W", 10.0, 2.0)


# refuse a length, gm/ID or ratio outside the table, and a missing table
@pytest.mark.parametrize("ratio, gm_id, length", [("ID_W", 10.0, 4.0), ("ID_W", 35.0, 1.0), ("FT", 10.0, 1.0)])
def test_out_of_table_fails(table, ratio, gm_id, length):
    with pytest.raises(ValueError):
        gmid.lookup(table, ratio, gm_id, length)


def test_missing_table_fails(table):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nokit_device", "ID_W", 10.0, 1.0)
