"""Trim search and calibration yield"""
import numba
import numpy as np

BITS = 5
MID_CODE = 1 << (BITS - 1)
LIMIT_FC = 0.01


def trip_at(code, trip_mid, steps):
    """Calibration trip point at any code, from the trip at code 10000 and the five bit steps."""
    return float(_trip_at(int(code), float(trip_mid), np.asarray(steps, dtype=float)))


@numba.njit(cache=True)
def _trip_at(code, trip_mid, steps):
    """trip_at on an array of steps, for the compiled loops."""
    trip = trip_mid
    for bit in range(BITS):
        trip += (((code >> bit) & 1) - ((MID_CODE >> bit) & 1)) * steps[bit]
    return trip


@numba.njit(cache=True)
def _search(trip_mid, steps, noise):
    """Successive approximation with one noise sample added to the input at each decision."""
    code = MID_CODE
    for bit in range(BITS - 1, -1, -1):
        code |= 1 << bit
        if not _trip_at(code, trip_mid, steps) - noise[bit] < 0:
            code &= ~(1 << bit)
    return code


def search(trip_mid, steps, noise=None):
    """Trim code found by the logic's search: each bit from the MSB is set and kept while flag is high.

    At the baseline the comparator's input difference is zero, so flag is high when the trip point
    is below zero. noise, if given, holds the comparator's input noise (mV) at each of the five
    decisions, MSB first. The logic's synchroniser and the comparator's hysteresis, which is off
    while cal_done is low, are left out.
    """
    noise = np.zeros(BITS) if noise is None else np.asarray(noise, dtype=float)
    return int(_search(float(trip_mid), np.asarray(steps, dtype=float), noise))


def residual(trip_mid, half, steps, code):
    """Trip point in operation after trim: the trip at code plus the half-LSB cell that cal_done adds."""
    return trip_at(code, trip_mid, steps) + half


def evaluate(values, gain_mv_per_fc):
    """Code, offsets before and after trim and the residual in fC of one noiseless sample.

    values holds trip_mv (trip at code 10000 in calibration), half_mv and step0_mv to step4_mv.
    The residual is referred to the input through gain_mv_per_fc. The comparator's input noise is
    left out here; calibration_yield adds it.
    """
    steps = [values[f"step{bit}_mv"] for bit in range(BITS)]
    code = search(values["trip_mv"], steps)
    before = values["trip_mv"] + values["half_mv"]
    after = residual(values["trip_mv"], values["half_mv"], steps, code)
    error = abs(after) / gain_mv_per_fc
    return {
        "code": code,
        "offset_signed_mv": before,
        "offset_before_mv": abs(before),
        "offset_after_mv": abs(after),
        "residual_fc": error,
        "trim_pass": int(error <= LIMIT_FC),
    }


@numba.njit(cache=True)
def _trim_draws(trips, halves, steps, noise_mv, gain, seed):
    """Residual in fC of each draw, searched with noise_mv rms at every decision."""
    np.random.seed(seed)
    count = trips.size
    residuals = np.empty(count)
    noise = np.zeros(BITS)
    for draw in range(count):
        for bit in range(BITS):
            noise[bit] = noise_mv * np.random.standard_normal()
        code = _search(trips[draw], steps[draw], noise)
        residuals[draw] = abs(_trip_at(code, trips[draw], steps[draw]) + halves[draw]) / gain
    return residuals


def draws(samples, count, seed):
    """count draws of (trip_mv, half_mv, step0_mv..step4_mv) from the samples' mean and covariance.

    samples is an array of shape (n, 7), one row per mismatch sample. The draws are jointly normal,
    so the correlation between the offset and the DAC steps is kept and any tail heavier than a
    normal one is left out.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 + BITS or samples.shape[0] < 3:
        raise ValueError(f"need at least 3 samples of {2 + BITS} figures, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples hold NaN or infinite values")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(samples.mean(axis=0), np.cov(samples, rowvar=False), size=count,
                                         method="eigh")


def calibration_yield(drawn, gain_mv_per_fc, noise_mv, seed):
    """Share of draws whose trimmed threshold lies within LIMIT_FC of the input, and the residuals."""
    drawn = np.asarray(drawn, dtype=float)
    residuals = _trim_draws(drawn[:, 0].copy(), drawn[:, 1].copy(), np.ascontiguousarray(drawn[:, 2:]),
                            float(noise_mv), float(gain_mv_per_fc), int(seed))
    return float(np.mean(residuals <= LIMIT_FC)), residuals


def wilson(passed, total, z=1.959964):
    """95% Wilson score interval of a binomial share."""
    if total <= 0:
        raise ValueError("no draws")
    share = passed / total
    denominator = 1 + z * z / total
    centre = (share + z * z / (2 * total)) / denominator
    half = z * np.sqrt(share * (1 - share) / total + z * z / (4 * total * total)) / denominator
    low = 0.0 if passed == 0 else max(0.0, centre - half)
    high = 1.0 if passed == total else min(1.0, centre + half)
    return low, high
