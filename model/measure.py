"""Pulse and line measurements"""
import numpy as np


class MeasurementError(RuntimeError):
    """An input that is missing, garbled or holds no measurable pulse or line."""


def _checked(name, values):
    """A finite one-dimensional float array, or MeasurementError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def pulse(time, signal, start, stop=None, polarity=1, baseline_window=0.2e-6):
    """Amplitude and peaking time of one pulse that starts at start.

    The baseline is the mean over baseline_window before start. The peak is the largest excursion
    in the direction of polarity (+1 or -1) between start and stop, refined by a parabola through
    the three samples around it. A pulse whose largest excursion runs the other way raises
    MeasurementError, so a swapped sign never passes as a small pulse. Returns (amplitude, peaking
    time), the amplitude as a positive number in the signal's unit. Noise, pile-up and the
    interpolation error of a coarse time grid are left out.
    """
    time = _checked("time", time)
    signal = _checked("signal", signal)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points and the signal {signal.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if polarity not in (1, -1):
        raise MeasurementError(f"polarity must be +1 or -1, not {polarity!r}")
    stop = time[-1] if stop is None else stop

    # baseline before the pulse
    before = (time >= start - baseline_window) & (time < start)
    if np.count_nonzero(before) < 2:
        raise MeasurementError(f"fewer than two points in the baseline window before {start:g}")
    baseline = signal[before].mean()

    # largest excursion each way
    window = np.flatnonzero((time >= start) & (time <= stop))
    if window.size < 3:
        raise MeasurementError(f"fewer than three points between {start:g} and {stop:g}")
    excursion = (signal[window] - baseline) * polarity
    index = window[np.argmax(excursion)]
    if excursion.max() <= 0 or -excursion.min() > excursion.max():
        raise MeasurementError("the pulse runs the other way: its polarity is swapped")
    if index in (window[0], window[-1]):
        raise MeasurementError("the peak lies on the edge of the window")

    # parabola through the samples around the peak
    t = time[index - 1:index + 2]
    v = signal[index - 1:index + 2]
    matrix = np.vstack([t * t, t, np.ones(3)]).T
    a, b, c = np.linalg.solve(matrix, v)
    if a * polarity < 0:
        t_peak = -b / (2 * a)
        v_peak = c - b * b / (4 * a)
    else:
        t_peak, v_peak = time[index], signal[index]
    return (v_peak - baseline) * polarity, t_peak - start


def peak_curvature(time, signal, start, stop, span, polarity=1):
    """Amplitude of one pulse and the magnitude of its second derivative at the peak per unit amplitude.

    The peak comes from pulse(), and a parabola is fitted by least squares to every sample within
    span of the peak time, so the curvature is in 1/s^2 when time is in seconds. The pulse's
    higher-order terms bias the figure by about (span / peaking time)^2, and noise on the samples
    is left out. Fewer than five samples in the span, or a fit that does not bend the way of the
    pulse, raises MeasurementError.
    """
    amplitude, peaking = pulse(time, signal, start, stop, polarity)
    time = _checked("time", time)
    signal = _checked("signal", signal)
    centre = start + peaking
    inside = np.abs(time - centre) <= span
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than five points within {span:g} of the peak at {centre:g}")
    offset = (time[inside] - centre) / span
    matrix = np.vstack([offset * offset, offset, np.ones_like(offset)]).T
    (bend, _, _), *_ = np.linalg.lstsq(matrix, signal[inside], rcond=None)
    curvature = -2 * bend / span ** 2 * polarity / amplitude
    if curvature <= 0:
        raise MeasurementError("the fitted parabola does not bend the way of the pulse")
    return amplitude, float(curvature)


def level(time, signal, start, stop):
    """Mean of the signal between start and stop, or MeasurementError if the window is empty."""
    time = _checked("time", time)
    signal = _checked("signal", signal)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points and the signal {signal.size}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g}")
    return float(signal[inside].mean())


def worst(values):
    """Largest absolute value of a list of figures and its index, or MeasurementError if empty."""
    array = _checked("values", values)
    index = int(np.argmax(np.abs(array)))
    return float(abs(array[index])), index


def gaussian_line(centres, counts, iterations=50):
    """Centre, sigma and FWHM of one Gaussian line on a flat background, fitted to a histogram.

    The start comes from the counts' own moments around the tallest bin, then Gauss-Newton steps on
    the counts weighted by their Poisson variance refine height, centre, sigma and background. A
    histogram with fewer than 5 filled bins, or a fit that does not settle, raises MeasurementError.
    A low-energy tail, escape peaks and a sloped background are left out.
    """
    centres = _checked("bin centres", centres)
    counts = _checked("counts", counts)
    if centres.size != counts.size:
        raise MeasurementError(f"{centres.size} bin centres against {counts.size} counts")
    if np.any(counts < 0):
        raise MeasurementError("negative counts")
    if np.count_nonzero(counts) < 5:
        raise MeasurementError("fewer than five filled bins, no line to fit")

    # start from the moments within the half-maximum region
    top = int(np.argmax(counts))
    half = counts >= counts[top] / 2
    weights = counts * half
    centre = float(np.sum(weights * centres) / np.sum(weights))
    sigma = float(np.sqrt(max(np.sum(weights * (centres - centre) ** 2) / np.sum(weights),
                              (centres[1] - centres[0]) ** 2 / 12)))
    sigma = max(sigma, np.count_nonzero(half) * abs(centres[1] - centres[0]) / 2.355)
    parameters = np.array([counts[top], centre, sigma, max(np.median(counts), 0.0)])

    # refine by weighted Gauss-Newton
    variance = np.maximum(counts, 1.0)
    for _ in range(iterations):
        height, centre, sigma, background = parameters
        shape = np.exp(-0.5 * ((centres - centre) / sigma) ** 2)
        model = height * shape + background
        jacobian = np.vstack([
            shape,
            height * shape * (centres - centre) / sigma ** 2,
            height * shape * (centres - centre) ** 2 / sigma ** 3,
            np.ones_like(centres),
        ]).T / np.sqrt(variance)[:, None]
        residual = (counts - model) / np.sqrt(variance)
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        parameters = parameters + step
        parameters[2] = abs(parameters[2])
        if np.all(np.abs(step[1:3]) <= 1e-9 * max(abs(parameters[1]), parameters[2], 1e-300)):
            break
    else:
        raise MeasurementError(f"the line fit did not settle in {iterations} steps")
    height, centre, sigma, background = parameters
    if not (height > 0 and sigma > 0 and centres.min() <= centre <= centres.max()):
        raise MeasurementError("the fitted line lies outside the histogram")
    return float(centre), float(sigma), float(2 * np.sqrt(2 * np.log(2)) * sigma)
