"""20 keV line through the channel"""
import sys

import numba
import numpy as np

from model import channel, measure, records
from scripts.spicerun import MeasurementError

CORNER = "tt"
ENERGY_EV = 20000.0
PAIR_EV = 3.65
FANO = 0.115
EVENTS = 20000
SEED = 7
THRESHOLD_MV = 4.0
BIN_EV = 25.0
RESULT = records.ROOT / "doc" / "spectrum.txt"
PLOT = records.ROOT / "doc" / "spectrum.png"


@numba.njit(cache=True)
def events(count, electrons, fano, enc, gain_mv_per_e, threshold_mv, errors_at, errors_mv, seed):
    """Held amplitude in mV of each event above threshold, and the count of events lost below it.

    Each event carries a normal number of pairs of variance fano times the mean, the shaper adds the
    ENC as a normal charge, and the detector adds its held-peak error, interpolated in amplitude
    between the two points measured. Pile-up, the baseline's own drift and charge sharing are left out.
    """
    np.random.seed(seed)
    held = np.empty(count)
    kept = 0
    lost = 0
    spread = np.sqrt(fano * electrons)
    for _ in range(count):
        charge = electrons + spread * np.random.standard_normal() + enc * np.random.standard_normal()
        amplitude = charge * gain_mv_per_e
        if amplitude < threshold_mv:
            lost += 1
            continue
        slope = (errors_mv[1] - errors_mv[0]) / (errors_at[1] - errors_at[0])
        held[kept] = amplitude + errors_mv[0] + slope * (amplitude - errors_at[0])
        kept += 1
    return held[:kept], lost


def main():
    folder = records.ROOT / "build" / "spectrum"
    head = [f"20 keV line at {CORNER}, {EVENTS} events, commit {records.commit()}",
            f"Made by make spectrum from signoff sim of model and noise at {CORNER} (schematic) and the model."]
    try:
        model_run = records.simulate("model", CORNER, 0, folder / "model")
        found = records.run_figures(model_run / CORNER, ["gain_model_mv_per_fc", "held_error_0p5fc_mv",
                                                         "held_error_1p5fc_mv"])
        noise_run = records.simulate("noise", CORNER, 0, folder / "noise")
        enc = records.run_figures(noise_run / CORNER, ["enc_e"], log="run.log")["enc_e"]
    except MeasurementError as error:
        records.write(RESULT, head + [f"Failed: {error}"])
        return 1

    # run the events
    gain = found["gain_model_mv_per_fc"]
    gain_mv_per_e = gain * channel.ELECTRON * 1e15
    electrons = ENERGY_EV / PAIR_EV
    errors_at = np.array([0.5 * gain, 1.5 * gain])
    errors_mv = np.array([found["held_error_0p5fc_mv"], found["held_error_1p5fc_mv"]])
    held, lost = events(EVENTS, electrons, FANO, enc, gain_mv_per_e, THRESHOLD_MV, errors_at, errors_mv, SEED)
    energy = held / gain_mv_per_e * PAIR_EV

    # fit the line
    edges = np.arange(ENERGY_EV - 2500, ENERGY_EV + 2500 + BIN_EV, BIN_EV)
    counts, _ = np.histogram(energy, edges)
    centres = (edges[:-1] + edges[1:]) / 2
    try:
        centre, sigma, fwhm = measure.gaussian_line(centres, counts)
    except measure.MeasurementError as error:
        records.write(RESULT, head + [f"Failed: {error}"])
        return 1
    expected = 2 * np.sqrt(2 * np.log(2)) * PAIR_EV * np.sqrt(FANO * electrons + enc ** 2)

    # plot the histogram
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=80)
    axes.step(centres / 1e3, counts, where="mid", color="black", linewidth=0.8)
    height = counts.sum() * BIN_EV / (sigma * np.sqrt(2 * np.pi))
    axes.plot(centres / 1e3, height * np.exp(-0.5 * ((centres - centre) / sigma) ** 2), color="tab:red",
              linewidth=0.8)
    axes.set_xlabel("energy (keV)")
    axes.set_ylabel(f"events per {BIN_EV:g} eV")
    axes.set_title(f"20 keV line, FWHM {fwhm:.0f} eV", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)

    records.write(RESULT, head + [
        f"Channel: held gain {gain:.2f} mV/fC (model), ENC {enc:.1f} e rms (noise bench), threshold "
        f"{THRESHOLD_MV:g} mV, held-peak error {errors_mv[0]:.3f} mV at 0.5 fC and {errors_mv[1]:.3f} mV at "
        f"1.5 fC (model bench's chain).",
        f"Line: {electrons:.0f} electrons, Fano factor {FANO}, {PAIR_EV} eV per pair.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| line position (eV) | {centre:.1f} |",
        f"| FWHM (eV) | {fwhm:.1f} |",
        f"| FWHM expected from Fano and ENC (eV) | {expected:.1f} |",
        f"| events lost below threshold | {lost} |",
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
