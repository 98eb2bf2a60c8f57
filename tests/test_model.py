"""Tests of the model's equations, its measurement code and its bench's parsing"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, channel, measure, rawfile, trim  # noqa: E402
from scripts.spicerun import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-6


def semi_gaussian(time, start, peaking, amplitude):
    """CR-RC2 pulse of the given amplitude peaking at start + peaking."""
    x = np.clip((time - start) / peaking, 0, None)
    return amplitude * x ** 2 * np.exp(2 - 2 * x)


def write_binary(path, names, columns, points=None, cut=0):
    """A binary raw file as ngspice writes it, optionally claiming other points or cut short."""
    data = np.column_stack(columns).astype("<f8")
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(data)}",
        "Variables:",
    ] + [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)] + ["Binary:", ""]
    blob = "\n".join(header).encode() + data.tobytes()
    path.write_bytes(blob[:len(blob) - cut] if cut else blob)
    return path


def ideal_shaper(tau=TAU):
    """Two isolated RC sections of tau after a tau_d of tau, so the peak factor is 2/e^2."""
    return channel.Shaper(tau_d=tau, r2a=1e3, c_mid=tau / 1e3, r2b=1e9, c_plus=tau / 1e9, r3a=1e16,
                          r2c=1e6, r3b=1e6, c3=1e-24)


# check the peak factor of equal time constants against 2/e^2
def test_peak_factor_of_equal_constants():
    shaper = ideal_shaper()
    height, time = channel.peak(shaper)
    assert channel.peak_factor(shaper) == pytest.approx(2 * np.exp(-2), rel=2e-3)
    assert time == pytest.approx(2 * TAU, rel=5e-3)


# check that the held gain follows 1/Cf and Cz/C1
def test_held_gain_scales_with_capacitors():
    shaper = ideal_shaper()
    base = channel.held_gain(50e-15, 1e-12, 200e-15, shaper)
    assert base == pytest.approx(1 / 50e-15 * 5 * 2 * 2 * np.exp(-2) * 1e-12, rel=3e-3)
    assert channel.held_gain(100e-15, 1e-12, 200e-15, shaper) == pytest.approx(base / 2)
    assert channel.held_gain(50e-15, 1e-12, 250e-15, shaper) == pytest.approx(base * 0.8)


# check that an amplifier section delays the peak and lowers it
def test_section_delays_peak():
    plain = ideal_shaper()
    slow = channel.Shaper(**{**plain.__dict__, "sections": ((0.2 * TAU, 0.0),)})
    assert channel.peak(slow)[1] > channel.peak(plain)[1] + 0.1 * TAU
    assert channel.peak_factor(slow) < channel.peak_factor(plain)


# check a fitted section against a known one
def test_fit_section_recovers_known_section():
    frequency = np.logspace(4, 6.3, 40)
    s = 2j * np.pi * frequency
    ratio = 0.98 / (1 + 1e-7 * s + 1e-14 * s * s)
    a1, a2 = channel.fit_section(frequency, ratio, 0.98)
    assert a1 == pytest.approx(1e-7, rel=1e-6)
    assert a2 == pytest.approx(1e-14, rel=1e-6)


# check the noise's scaling with capacitance and parallel noise
def test_enc_scaling():
    shaper = ideal_shaper()
    white = channel.series_white(1e-3, 300)
    series = channel.enc(shaper, 200e-15, white, 0, 0)
    assert channel.enc(shaper, 400e-15, white, 0, 0) == pytest.approx(2 * series, rel=1e-6)
    parallel = channel.enc(shaper, 200e-15, 0, 0, 1e-28)
    assert channel.enc(shaper, 200e-15, 0, 0, 4e-28) == pytest.approx(2 * parallel, rel=1e-6)
    assert channel.enc(shaper, 200e-15, white, 0, 1e-28) == pytest.approx(np.hypot(series, parallel), rel=1e-6)


# check the white series noise against the CR-RC2 closed form
def test_enc_white_closed_form():
    # For t^2/2 exp(-t) the integral of the squared slope is 1/(16 tau), against a peak of 2/e^2.
    shaper = ideal_shaper()
    white = 1e-17
    expected = np.sqrt(white * (200e-15) ** 2 / 2 / (16 * TAU) / (2 * np.exp(-2)) ** 2) / channel.ELECTRON
    assert channel.enc(shaper, 200e-15, white, 0, 0) == pytest.approx(expected, rel=0.01)


# check droop and peak error against hand figures
def test_droop_and_peak_error():
    assert channel.droop(80e-12, 1.03e-12, 20e-6) * 1e3 == pytest.approx(1.5534, rel=1e-4)
    balanced = channel.write_lead(1e15, np.sqrt(2e-15))
    assert channel.held_peak_error(0.4, 2e12, balanced, 0.0) == pytest.approx(0.0, abs=1e-12)
    plain = channel.write_lead(1e15, 0.0)
    assert channel.held_peak_error(0.4, 2e12, plain, 0.5e-3) == pytest.approx(0.4 * 2e-3 + 0.5e-3)


# check the yield without noise and its fall with noise
def test_calibration_yield():
    rng = np.random.default_rng(1)
    steps = np.array([1.5 * 2 ** bit for bit in range(5)])
    samples = np.column_stack([rng.normal(0, 4, 40) - 0.75, np.full(40, 0.75) + rng.normal(0, 0.01, 40)]
                              + [step + rng.normal(0, 0.01, 40) for step in steps])
    drawn = trim.draws(samples, 2000, 3)
    quiet, residuals = trim.calibration_yield(drawn, 200.0, 0.0, 5)
    noisy, _ = trim.calibration_yield(drawn, 200.0, 3.0, 5)
    assert quiet == 1.0 and residuals.max() <= 0.8 / 200
    assert noisy < 0.9


def test_wilson_interval():
    low, high = trim.wilson(2000, 2000)
    assert high == 1.0 and 0.997 < low < 0.999
    low, high = trim.wilson(0, 2000)
    assert low == 0.0 and 0.001 < high < 0.003
    with pytest.raises(ValueError):
        trim.wilson(0, 0)


def test_draws_reject_bad_samples():
    with pytest.raises(ValueError):
        trim.draws(np.zeros((2, 7)), 10, 1)
    with pytest.raises(ValueError):
        trim.draws(np.full((5, 7), np.nan), 10, 1)


# check the raw reader on the ASCII case
def test_ascii_raw_reads_case():
    table = rawfile.vectors(CASES / "pulse_ascii_raw.txt")
    assert list(table) == ["time", "v(vsh)", "v(pdo)"]
    assert table["time"][-1] == pytest.approx(2.5e-6)
    assert table["v(vsh)"][4] == pytest.approx(0.95)


def test_binary_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_binary(tmp_path / "pulse.raw", ["time", "v(vsh)"], [time, np.sin(time * 1e6)])
    table = rawfile.vectors(path, "transient")
    assert np.array_equal(table["v(vsh)"], np.sin(time * 1e6))


@pytest.mark.parametrize("cut", [1, 8, 80])
def test_truncated_binary_raw_fails(tmp_path, cut):
    time = np.linspace(0, 1e-6, 11)
    path = write_binary(tmp_path / "cut.raw", ["time", "v(vsh)"], [time, time], cut=cut)
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_ascii_raw_fails(tmp_path):
    text = (CASES / "pulse_ascii_raw.txt").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.rindex(" 5\t")])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("name", ["pulse_garbled_raw.txt", "missing.raw"])
def test_garbled_or_missing_raw_fails(name):
    with pytest.raises(rawfile.RawFileError, match=name):
        rawfile.read(CASES / name)


def test_raw_missing_header_field_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text((CASES / "pulse_ascii_raw.txt").read_text().replace("No. Points: 6\n", ""))
    with pytest.raises(rawfile.RawFileError, match="no. points"):
        rawfile.read(path)


def test_raw_vector_lookup_names_what_is_there():
    table = rawfile.vectors(CASES / "pulse_ascii_raw.txt")
    with pytest.raises(rawfile.RawFileError, match="v\\(pdo\\)"):
        rawfile.vector(table, "v(out)")


# check the pulse measurement on a known pulse
def test_pulse_amplitude_and_peaking():
    time = np.arange(0, 6e-6, 5e-9)
    signal = 0.85 + semi_gaussian(time, 2e-6, 1e-6, 0.1)
    amplitude, peaking = measure.pulse(time, signal, 2e-6, 5e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert peaking == pytest.approx(1e-6, abs=2e-9)


def test_pulse_of_swapped_polarity_fails():
    time = np.arange(0, 6e-6, 5e-9)
    signal = 0.85 - semi_gaussian(time, 2e-6, 1e-6, 0.1)
    with pytest.raises(measure.MeasurementError, match="polarity"):
        measure.pulse(time, signal, 2e-6, 5e-6)
    amplitude, peaking = measure.pulse(time, signal, 2e-6, 5e-6, polarity=-1)
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert peaking == pytest.approx(1e-6, abs=2e-9)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_pulse_takes_the_larger_hump_in_either_order(first, second):
    time = np.arange(0, 12e-6, 5e-9)
    signal = semi_gaussian(time, 1e-6, 1e-6, first) + semi_gaussian(time, 6e-6, 1e-6, second)
    amplitude, peaking = measure.pulse(time, signal, 1e-6, 11e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert peaking == pytest.approx(1e-6 if first > second else 6e-6, abs=5e-9)


@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0]])
def test_worst_in_either_order(values):
    assert measure.worst(values) == (3.0, values.index(-3.0))


@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0, 1, 2], [0, np.nan, 0]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ("abc", [1, 2, 3]),
])
def test_pulse_rejects_bad_input(time, signal):
    with pytest.raises(measure.MeasurementError):
        measure.pulse(time, signal, 0.5)


# check the line fit on a known Gaussian
def test_gaussian_line_exact():
    centres = np.arange(19000.0, 21000.0, 20.0)
    counts = 1000 * np.exp(-0.5 * ((centres - 20010.0) / 120.0) ** 2) + 3
    centre, sigma, fwhm = measure.gaussian_line(centres, counts)
    assert centre == pytest.approx(20010.0, abs=0.5)
    assert sigma == pytest.approx(120.0, rel=1e-3)
    assert fwhm == pytest.approx(2.3548 * 120.0, rel=1e-3)


def test_gaussian_line_with_counting_noise():
    rng = np.random.default_rng(4)
    edges = np.arange(19000.0, 21000.0 + 25.0, 25.0)
    counts, _ = np.histogram(rng.normal(20000.0, 300.0, 20000), edges)
    centre, sigma, fwhm = measure.gaussian_line((edges[1:] + edges[:-1]) / 2, counts)
    assert centre == pytest.approx(20000.0, abs=10.0)
    assert sigma == pytest.approx(300.0, rel=0.03)


@pytest.mark.parametrize("centres, counts", [
    ([], []),
    ([1.0, 2.0, 3.0], [0.0, 5.0, 0.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [1.0, 2.0, -3.0, 2.0, 1.0, 1.0]),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
])
def test_gaussian_line_rejects_bad_input(centres, counts):
    with pytest.raises(measure.MeasurementError):
        measure.gaussian_line(centres, counts)


# check the bench's parsing of the netlist and of the chain's raw file
NETLIST = """.subckt csa in vcsa vgf vbn vbp rst vdd vss
xcf in vcsa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends csa
.subckt shaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd vss
xcz0 vcsa blh sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr1 blh s1 vss sky130_fd_pr__res_high_po_0p35 l=1503.7
xc1a blh s1 sky130_fd_pr__cap_mim_m3_1 w=4.85
+ l=4.85
xr2a s1 mid vss sky130_fd_pr__res_high_po_0p35 l=44.67
xca1 vdd mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.5 l=11.6
xr2b mid plus vss sky130_fd_pr__res_high_po_0p35 l=454.95
xcb vdd plus vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.75 l=9.77
xr3a plus vbl vss sky130_fd_pr__res_high_po_0p35 l=4478
xr2c vcsa_ref2 minus vss sky130_fd_pr__res_high_po_0p35 l=500.99
xr3b minus vsh vss sky130_fd_pr__res_high_po_0p35 l=4478
xc3 minus vsh sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
.ends shaper
"""


def test_gain_path_maps_nodes():
    elements = {entry[0]: entry for entry in bench.gain_path(NETLIST)}
    assert elements["xc1a"][3] == {"w": "4.85", "l": "4.85"}
    assert elements["xca1"][4] == ["vdd", "xshaper.mid", "vdd", "vdd"]
    assert elements["xr1"][4] == ["blh", "xshaper.s1", "0"]


@pytest.mark.parametrize("text", [NETLIST.replace("xc3 ", "xcthree "), NETLIST.replace(".subckt csa", ".subckt cs")])
def test_gain_path_rejects_incomplete_netlist(text):
    with pytest.raises(MeasurementError):
        bench.gain_path(text)


def chain_raw(path, held=True, hold=True):
    """A chain transient whose two events peak at 100 and 300 mV, with Chold kept at the peak plus a
    write error of 500 ns^2 times the amplitude and curvature, and pdo 0.9 mV above Chold."""
    time = np.arange(0, bench.STOP_US * 1e-6, 5e-9)
    vsh = 0.85 + sum(semi_gaussian(time, start * 1e-6, 1e-6, 0.2 * charge)
                     for charge, start in zip(bench.CHARGES_FC, bench.EVENT_US))
    kept = vsh.copy()
    pdo = np.zeros_like(time)
    for charge, start, read in zip(bench.CHARGES_FC, bench.EVENT_US, bench.READ_US):
        level = 0.85 + 0.2 * charge * (1 + 500e-18 * 2e12)
        kept[(time >= (start + 1) * 1e-6) & (time <= (read + bench.READ_WIDTH_US) * 1e-6)] = level
        inside = (time >= read * 1e-6) & (time <= (read + bench.READ_WIDTH_US) * 1e-6)
        pdo[inside] = level + 0.9e-3 if held else 0.0
    names = ["time", "v(vsh)", "v(pdo)"] + (["v(xpd.hold)"] if hold else [])
    return write_binary(path, names, [time, vsh, pdo] + ([kept] if hold else []))


def test_transistor_gain_from_chain(tmp_path):
    events = bench.chain_events(chain_raw(tmp_path / "chain.raw"))
    held, shaper = bench.transistor_gain(events)
    assert held == pytest.approx(200.2, rel=1e-4)
    assert shaper == pytest.approx(200.0, rel=1e-4)
    assert [event["curvature"] for event in events] == pytest.approx([2e12, 2e12], rel=0.01)


def test_transistor_gain_fails_when_nothing_held(tmp_path):
    with pytest.raises(MeasurementError, match="not held"):
        bench.chain_events(chain_raw(tmp_path / "chain.raw", held=False))


def test_chain_without_chold_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="xpd.hold"):
        bench.chain_events(chain_raw(tmp_path / "chain.raw", hold=False))


# check the write lead and read residual taken from the chain's events
def test_model_peak_errors_from_chain(tmp_path):
    events = bench.chain_events(chain_raw(tmp_path / "chain.raw"))
    lead, residual, errors = bench.model_peak_errors(events)
    assert lead == pytest.approx(500e-18, rel=0.03)
    assert residual == pytest.approx(0.9e-3, abs=1e-6)
    assert errors == pytest.approx([1.0e-3, 1.2e-3], abs=0.01e-3)


# check the write-loop fit against a known lead, in either order, and its refusals
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_fit_write_lead(order):
    amplitudes = np.array([0.1, 0.3, 0.05])[order]
    curvatures = np.array([2e12, 2.2e12, 1.8e12])[order]
    errors = 400e-18 * amplitudes * curvatures
    assert channel.fit_write_lead(amplitudes, curvatures, errors) == pytest.approx(400e-18, rel=1e-9)
    assert channel.fit_write_lead(amplitudes, curvatures, -errors) == pytest.approx(-400e-18, rel=1e-9)


@pytest.mark.parametrize("amplitudes, curvatures, errors", [
    ([0.1, 0.3], [2e12], [1e-4, 3e-4]),
    ([0.0, 0.0], [2e12, 2e12], [1e-4, 3e-4]),
    ([0.1, np.nan], [2e12, 2e12], [1e-4, 3e-4]),
    ([], [], []),
])
def test_fit_write_lead_rejects_bad_input(amplitudes, curvatures, errors):
    with pytest.raises(ValueError):
        channel.fit_write_lead(amplitudes, curvatures, errors)


# check the curvature of a known pulse, either polarity, and a span too short
def test_peak_curvature_of_semi_gaussian():
    time = np.arange(0, 6e-6, 10e-9)
    signal = 0.85 + semi_gaussian(time, 1e-6, 1e-6, 0.3)
    amplitude, curvature = measure.peak_curvature(time, signal, 1e-6, 5e-6, 0.1e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert curvature == pytest.approx(2e12, rel=0.01)
    flipped = 0.85 - semi_gaussian(time, 1e-6, 0.5e-6, 0.3)
    assert measure.peak_curvature(time, flipped, 1e-6, 5e-6, 0.05e-6, polarity=-1)[1] == pytest.approx(8e12, rel=0.03)
    with pytest.raises(measure.MeasurementError, match="swapped"):
        measure.peak_curvature(time, flipped, 1e-6, 5e-6, 0.05e-6)
    with pytest.raises(measure.MeasurementError, match="five points"):
        measure.peak_curvature(time, signal, 1e-6, 5e-6, 15e-9)


# check the noise fit against known coefficients
NOISE_FREQUENCY = np.logspace(3, np.log10(2e6), 67)


def input_noise(white, flicker, parallel, capacitance=450e-15, frequency=NOISE_FREQUENCY):
    """Input-referred current noise in A^2/Hz of the three sources."""
    return parallel + (white + flicker / frequency) * (2 * np.pi * frequency * capacitance) ** 2


def test_fit_input_noise_recovers_known_coefficients():
    density = input_noise(3e-16, 2e-11, 1.8e-28)
    white, flicker, parallel = channel.fit_input_noise(NOISE_FREQUENCY, density, 450e-15)
    assert white == pytest.approx(3e-16, rel=1e-6)
    assert flicker == pytest.approx(2e-11, rel=1e-6)
    assert parallel == pytest.approx(1.8e-28, rel=1e-6)

    # a capacitance twice as large divides the series terms by four
    doubled = channel.fit_input_noise(NOISE_FREQUENCY, density, 900e-15)
    assert doubled == pytest.approx((0.75e-16, 0.5e-11, 1.8e-28), rel=1e-6)

    # the order of the points does not matter
    reverse = channel.fit_input_noise(NOISE_FREQUENCY[::-1], density[::-1], 450e-15)
    assert reverse == pytest.approx((3e-16, 2e-11, 1.8e-28), rel=1e-6)


def test_fit_input_noise_drops_a_negative_term():
    density = input_noise(3e-16, 0, 1.8e-28) * (1 + 0.2 * (NOISE_FREQUENCY < 1e4))
    white, flicker, parallel = channel.fit_input_noise(NOISE_FREQUENCY, density, 450e-15)
    assert flicker == 0
    assert white > 0 and parallel > 0


def test_fit_input_noise_gives_enc_of_its_sources():
    shaper = ideal_shaper()
    density = input_noise(3e-16, 2e-11, 1.8e-28)
    fitted = channel.enc(shaper, 450e-15, *channel.fit_input_noise(NOISE_FREQUENCY, density, 450e-15))
    assert fitted == pytest.approx(channel.enc(shaper, 450e-15, 3e-16, 2e-11, 1.8e-28), rel=1e-6)


@pytest.mark.parametrize("frequency, density, capacitance", [
    (NOISE_FREQUENCY, -input_noise(3e-16, 0, 1e-28), 450e-15),
    (NOISE_FREQUENCY, np.where(NOISE_FREQUENCY > 1e5, np.nan, 1e-28), 450e-15),
    (NOISE_FREQUENCY[:-1], input_noise(3e-16, 0, 1e-28), 450e-15),
    (NOISE_FREQUENCY, input_noise(3e-16, 0, 1e-28), 0.0),
    (NOISE_FREQUENCY[:2], input_noise(3e-16, 0, 1e-28)[:2], 450e-15),
])
def test_fit_input_noise_rejects_bad_input(frequency, density, capacitance):
    with pytest.raises(ValueError):
        channel.fit_input_noise(frequency, density, capacitance)


# check the bench's noise fit from a raw file, and one that misses the band
def test_front_end_noise_from_raw(tmp_path):
    frequency = np.logspace(0, 8, 161)
    density = np.sqrt(input_noise(3e-16, 2e-11, 1.8e-28, frequency=frequency))
    path = write_binary(tmp_path / "noise.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                        [frequency, density, density])
    assert bench.front_end_noise(path, 450e-15) == pytest.approx((3e-16, 2e-11, 1.8e-28), rel=1e-6)
    short = write_binary(tmp_path / "short.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                         [frequency[:60], density[:60], density[:60]])
    with pytest.raises(MeasurementError, match="band"):
        bench.front_end_noise(short, 450e-15)


# check the hold run's parsing: capacitance, leakage sign and a lost hold
def hold_output(pq=1.8, drop_level=None):
    """Printed figures of a hold run with 1.2 pF and 2 pA lost at every level."""
    lines = []
    for index, level in enumerate(bench.HOLD_LEVELS):
        lines += [f"hold_current_{index}_a = -2e-12",
                  f"hold_pq_{index}_v = {pq if index != drop_level else 0.0}",
                  f"hold_con_{index}_v = 0.0"]
        if index:
            step = level - bench.HOLD_LEVELS[index - 1]
            lines.append(f"hold_charge_{index}_c = {-1.2e-12 * step:.6g}")
    return "\n".join(lines) + "\n"


def test_hold_leakage_parses_run():
    capacitance, leakages = bench.hold_leakage(hold_output(), 1.8)
    assert capacitance == pytest.approx(1.2e-12, rel=1e-4)
    assert leakages == pytest.approx([2e-12] * len(bench.HOLD_LEVELS))
    assert channel.droop(leakages[0], capacitance, bench.DROOP_TIME) == pytest.approx(2e-12 * 20e-6 / 1.2e-12)


@pytest.mark.parametrize("text", [hold_output(drop_level=3), hold_output().replace("hold_charge_2_c", "hold_q_2_c"),
                                  ""])
def test_hold_leakage_rejects_lost_hold_or_missing_figure(text):
    with pytest.raises(MeasurementError):
        bench.hold_leakage(text, 1.8)


# check stage 2's transfer at DC and the lift from its inverting input's capacitance
def test_stage2_transfer_and_minus_capacitance():
    plain = channel.Shaper(tau_d=0.3e-6, r2a=45e3, c_mid=8.6e-12, r2b=454e3, c_plus=0.9e-12, r3a=4.47e6,
                           r2c=500e3, r3b=4.47e6, c3=25e-15)
    loaded = channel.Shaper(**{**plain.__dict__, "c_minus": 80e-15})
    assert abs(channel.stage2_transfer(plain, [10.0])[0]) == pytest.approx(plain.stage2_gain(), rel=1e-4)
    assert abs(channel.stage2_transfer(loaded, [1e6])[0]) > abs(channel.stage2_transfer(plain, [1e6])[0])
