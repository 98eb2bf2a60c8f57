"""Calibration yield of 2,000 draws at ss_cold"""
import sys
from pathlib import Path

import numpy as np

from model import records, trim
from scripts.spicerun import MeasurementError

CORNER = "ss_cold"
SAMPLES = 40
DRAWS = 2000
SEED = 20
GAIN_MV_PER_FC = 170.0
RESULT = records.ROOT / "doc" / "calibration_yield.txt"
NAMES = ["trip_mv", "half_mv"] + [f"step{bit}_mv" for bit in range(trim.BITS)]


def main():
    folder = records.ROOT / "build" / "yield"
    head = [f"Calibration yield at {CORNER}, {DRAWS} draws, commit {records.commit()}",
            f"Made by make yield from signoff sim of trim ({SAMPLES} mismatch samples) and noise at {CORNER}, "
            "schematic."]
    try:
        # collect the mismatch samples of the DC benches
        runs = records.simulate("trim", CORNER, SAMPLES, folder / "trim")
        samples = []
        for index in range(1, SAMPLES + 1):
            values = records.run_figures(runs / f"{CORNER}_sample_{index}", NAMES)
            samples.append([values[name] for name in NAMES])
        samples = np.array(samples)
        print(f"calibration: {len(samples)} samples read", flush=True)

        # take the noise at the comparator input from the shaper output
        noise_run = records.simulate("noise", CORNER, 0, folder / "noise")
        noise_mv = records.run_figures(noise_run / CORNER, ["noise_uv"], log="run.log")["noise_uv"] / 1e3
    except MeasurementError as error:
        records.write(RESULT, head + [f"Failed: {error}"])
        return 1

    # draw and search, without and with noise
    drawn = trim.draws(samples, DRAWS, SEED)
    lines = head + [
        f"Offset before trim: mean {samples[:, 0].mean() + samples[:, 1].mean():.3f} mV, "
        f"sigma {np.std(samples[:, 0] + samples[:, 1], ddof=1):.3f} mV; LSB {samples[:, 2].mean():.4f} mV "
        f"(sigma {np.std(samples[:, 2], ddof=1):.4f} mV).",
        f"Residual referred to the input at {GAIN_MV_PER_FC:g} mV/fC, limit {trim.LIMIT_FC} fC.",
        "",
        "| Case | Noise at the comparator (mV rms) | Yield | 95% interval | Worst residual (fC) |",
        "|---|---|---|---|---|",
    ]
    for label, noise in (("without noise", 0.0), ("with noise", noise_mv)):
        share, residuals = trim.calibration_yield(drawn, GAIN_MV_PER_FC, noise, SEED)
        passed = int(round(share * DRAWS))
        low, high = trim.wilson(passed, DRAWS)
        lines.append(f"| {label} | {noise:.3f} | {share:.4f} | {low:.4f} to {high:.4f} | {residuals.max():.4f} |")
    records.write(RESULT, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
