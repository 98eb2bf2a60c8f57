"""Channel equations"""
from dataclasses import dataclass

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
MV_PER_FC = 1e-12


@dataclass(frozen=True)
class Shaper:
    """Element values of the shaper behind stage 1, in ohms and farads.

    tau_d is R1 C1. The signal arm is R2a, the MOS capacitance at mid, R2b and the MOS capacitance
    at plus, with R3a from plus to VBL. The reference arm is R2c, and R3b with C3 across it closes
    stage 2 around its amplifier. c_minus is the capacitance at stage 2's inverting input. sections
    lists each amplifier stage's own response as (a1, a2) of
    1 / (1 + a1 s + a2 s^2), from the stage's measured transfer against its ideal one.
    """
    tau_d: float
    r2a: float
    c_mid: float
    r2b: float
    c_plus: float
    r3a: float
    r2c: float
    r3b: float
    c3: float
    c_minus: float = 0.0
    sections: tuple = ()

    def stage2_gain(self):
        """Stage 2's DC gain, R3/R2 when the two arms match."""
        return self.r3a / (self.r2a + self.r2b + self.r3a) * (1 + self.r3b / self.r2c)

    def time_constants(self):
        """tau_d, the two integrator time constants as drawn (R2a Cmid, R2b Cplus) and R3b C3."""
        return self.tau_d, self.r2a * self.c_mid, self.r2b * self.c_plus, self.r3b * self.c3


def _system(shaper):
    """State matrix, start vector and output row of stage 1's decay through stage 2.

    The states are stage 1's output, two for each amplifier section, the voltages at mid and plus,
    and the voltage across R3b.
    """
    s = shaper
    size = 4 + 2 * len(s.sections)
    matrix = np.zeros((size, size))
    matrix[0, 0] = -1 / s.tau_d

    # amplifier sections in cascade after stage 1's output
    source = 0
    for index, (a1, a2) in enumerate(s.sections):
        value, slope = 1 + 2 * index, 2 + 2 * index
        if a2 > 0:
            matrix[value, slope] = 1
            matrix[slope, source] = 1 / a2
            matrix[slope, value] = -1 / a2
            matrix[slope, slope] = -a1 / a2
        else:
            matrix[value, source] = 1 / a1
            matrix[value, value] = -1 / a1
            matrix[slope, slope] = -1 / a1
        source = value

    # RC ladder and stage 2
    mid, plus, across = size - 3, size - 2, size - 1
    matrix[mid, source] = 1 / (s.r2a * s.c_mid)
    matrix[mid, mid] = -(1 / s.r2a + 1 / s.r2b) / s.c_mid
    matrix[mid, plus] = 1 / (s.r2b * s.c_mid)
    matrix[plus, mid] = 1 / (s.r2b * s.c_plus)
    matrix[plus, plus] = -(1 / s.r2b + 1 / s.r3a) / s.c_plus
    matrix[across, plus] = 1 / (s.r2c * s.c3)
    matrix[across, across] = -1 / (s.r3b * s.c3)

    # charge the inverting input's capacitance through C3, as the input follows plus
    matrix[across] += s.c_minus / s.c3 * matrix[plus]
    start = np.zeros(size)
    start[0] = 1
    output = np.zeros(size)
    output[plus] = output[across] = 1
    return matrix, start, output


def impulse_response(shaper, time):
    """Shaper output for a unit step at stage 1's output decaying with tau_d, at the given times.

    The amplifiers add only the sections given. Their slewing, stage 1's pole-zero residue and the
    baseline holder's feedback are left out.
    """
    matrix, start, output = _system(shaper)
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, start)
    time = np.asarray(time, dtype=float)
    modes = np.exp(np.outer(time, values))
    return np.real(modes @ (weights * (output @ vectors)))


def peak(shaper):
    """Peak of impulse_response and its time, found numerically on a fine grid and refined."""
    span = 12 * max(shaper.time_constants())
    grid = np.linspace(0, span, 6001)
    response = impulse_response(shaper, grid)
    index = int(np.argmax(response))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, grid.size - 1)]

    # golden-section search around the best grid point
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if impulse_response(shaper, [left])[0] > impulse_response(shaper, [right])[0]:
            high = right
        else:
            low = left
    time = (low + high) / 2
    return float(impulse_response(shaper, [time])[0]), float(time)


def peak_factor(shaper):
    """Peak of the shaper's response over its DC gain, 0.271 for an ideal CR-RC2 of equal constants."""
    return peak(shaper)[0] / shaper.stage2_gain()


def held_gain(cf, cz, c1, shaper, loop_gains=(1.0, 1.0)):
    """Held-peak gain in mV/fC: (1/Cf)(Cz/C1)(R3/R2) times the peak factor of the real time constants.

    loop_gains are the front end's (charge amplifier and stage 1) and stage 2's closed-loop gains
    against their ideal ones. The compression of large pulses, the pole-zero residue and the peak
    detector's own gain error are left out.
    """
    return ((1 / cf) * (cz / c1) * loop_gains[0] * loop_gains[1] * shaper.stage2_gain()
            * peak_factor(shaper) * MV_PER_FC)


def stage2_transfer(shaper, frequency):
    """Ideal transfer of stage 2 from stage 1's output to the shaper output, amplifiers ideal."""
    plain = Shaper(**{**shaper.__dict__, "sections": ()})
    matrix, start, output = _system(plain)
    inner, feed, row = matrix[1:, 1:], matrix[1:, 0], output[1:]
    identity = np.eye(inner.shape[0])
    return np.array([row @ np.linalg.solve(2j * np.pi * f * identity - inner, feed)
                     for f in np.asarray(frequency, dtype=float)])


def fit_section(frequency, ratio, gain):
    """a1 and a2 of gain / (1 + a1 s + a2 s^2) fitted to a stage's measured over ideal transfer ratio."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inverse = gain / np.asarray(ratio, dtype=complex)
    (a2,), *_ = np.linalg.lstsq((-omega ** 2)[:, None], inverse.real - 1, rcond=None)
    (a1,), *_ = np.linalg.lstsq(omega[:, None], inverse.imag, rcond=None)
    return float(a1), float(a2)


def transfer(shaper, frequency):
    """Fourier transform of the response to one coulomb, normalised so that its peak is one coulomb."""
    matrix, start, output = _system(shaper)
    height, _ = peak(shaper)
    identity = np.eye(matrix.shape[0])
    return np.array([output @ np.linalg.solve(2j * np.pi * f * identity - matrix, start)
                     for f in np.asarray(frequency, dtype=float)]) / height


def enc(shaper, capacitance, white, flicker, parallel):
    """Equivalent noise charge in electrons rms at the shaper's peak.

    white is the series white noise referred to the input in V^2/Hz, flicker its 1/f coefficient in V^2
    (density flicker / f), parallel the current noise at the input in A^2/Hz, and capacitance the
    total at the input. The integrals run over 0.1 Hz to 10 GHz of the shaper's own transfer. Noise
    of stage 1 and later enters only as far as the three coefficients lump it in (fit_input_noise).
    The baseline holder's loop and the charge amplifier's bandwidth are left out, and temperature
    enters only through the coefficients.
    """
    frequency = np.logspace(-1, 10, 2201)
    response = np.abs(transfer(shaper, frequency)) ** 2
    omega = 2 * np.pi * frequency
    density = (white + flicker / frequency) * (omega * capacitance) ** 2 + parallel
    variance = np.trapezoid(density * response * frequency, np.log(frequency))
    return float(np.sqrt(variance) / ELECTRON)


def series_white(gm, temperature, gamma=2 / 3):
    """Series white noise of the input device, 4 k T gamma / gm, in V^2/Hz."""
    return 4 * BOLTZMANN * temperature * gamma / gm


def parallel_noise(leakage, feedback_resistance, temperature):
    """Parallel current noise at the input: the leakage's shot noise and the reset's 4kT/R, in A^2/Hz."""
    return 2 * ELECTRON * leakage + 4 * BOLTZMANN * temperature / feedback_resistance


def fit_input_noise(frequency, density, capacitance):
    """Series white (V^2/Hz), 1/f (V^2) and parallel (A^2/Hz) coefficients of an input-referred spectrum.

    density is the current noise at the input in A^2/Hz, fitted as parallel + (white + flicker / f)
    (2 pi f capacitance)^2 by least squares on the relative error, so that on a logarithmic grid every
    decade weighs the same. A coefficient that comes out negative is dropped and the others fitted again. Noise of
    other shapes (a bias filter's band-limited series noise, the later stages' rise at high
    frequency) is spread over the three terms, and the split depends on the band given.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 3:
        raise ValueError("the noise fit needs matching frequency and density arrays of at least three points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise ValueError("the noise density must be finite and positive at positive frequencies")
    if capacitance <= 0:
        raise ValueError(f"the input capacitance must be positive, not {capacitance!r}")
    series = (2 * np.pi * frequency * capacitance) ** 2
    basis = np.vstack([series, series / frequency, np.ones_like(frequency)]).T / density[:, None]

    # scale the columns, which span tens of decades, before solving
    scale = np.linalg.norm(basis, axis=0)
    basis = basis / scale
    kept = [0, 1, 2]
    while kept:
        solution, *_ = np.linalg.lstsq(basis[:, kept], np.ones_like(frequency), rcond=None)
        if np.all(solution >= 0):
            break
        kept.pop(int(np.argmin(solution)))
    if not kept:
        raise ValueError("no noise term fits the spectrum with a positive coefficient")
    coefficients = np.zeros(3)
    coefficients[kept] = solution / scale[kept]
    return tuple(float(value) for value in coefficients)


def fit_write_lead(amplitudes, curvatures, write_errors):
    """The write loop's lead (s^2) from the errors it leaves, least squares through the origin.

    Each event gives its amplitude, the magnitude of its curvature at the peak per unit amplitude
    (1/s^2) and the level that Chold kept after the write minus the shaper's peak. The lead is the net of the
    loop's run ahead, 1 / acceleration, and the input filter's lag, filter_tau^2 / 2, so that the
    write error is amplitude x curvature x lead. The phase latch's charge, the drop before the
    latch and any slewing of the loop are left out and show as the fit's residual.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    curvatures = np.asarray(curvatures, dtype=float)
    errors = np.asarray(write_errors, dtype=float)
    if not amplitudes.shape == curvatures.shape == errors.shape or errors.ndim != 1 or errors.size == 0:
        raise ValueError("the write-loop fit needs one amplitude, curvature and error for each event")
    drive = amplitudes * curvatures
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(errors))) or not np.any(drive != 0):
        raise ValueError("the write-loop fit needs finite values and a pulse with curvature")
    return float(np.dot(drive, errors) / np.dot(drive, drive))


def write_lead(acceleration, filter_tau):
    """Net lead of the write loop in s^2: 1 / acceleration less half the input filter's tau squared."""
    return 1 / acceleration - filter_tau ** 2 / 2


def held_peak_error(amplitude, curvature, lead, read_residual):
    """Held value minus the shaper's peak, in the amplitude's unit.

    curvature is the magnitude of the pulse's second derivative at its peak per unit amplitude
    (1/s^2). The write loop, a double integrator, runs ahead of its input by the curvature over its
    acceleration constant, and the input filter lowers the peak it sees by half the curvature times
    its time constant squared. lead is the net of the two, as write_lead gives it. read_residual is
    the read buffer's offset left after the two phases cancel. The phase latch's charge, the hold drop before
    the latch and any droop are left out.
    """
    return amplitude * curvature * lead + read_residual


def droop(leakage, hold_capacitance, time):
    """Voltage lost on Chold after time seconds: leakage times time over Chold.

    The leakage is taken as constant, so its dependence on the held level and on the buffer's
    guard voltage is left out.
    """
    return leakage * time / hold_capacitance
