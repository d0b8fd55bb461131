"""EMI peak reduction of the spread-spectrum mode, from the clock's excess phase.

Definitions (the specification's EMI figures, spread-spectrum mode, last paragraph):
- the input is the clock's excess phase phi (radians of the fundamental: the clock's phase less
  f0 t), sampled uniformly at fs over whole modulation periods. The record is one period of a
  periodic signal: its FFT needs no window, because every line of the modulated clock then falls on a
  bin (a record that is not whole periods, or whose phase does not close over it, leaks);
- harmonic h: the complex envelope z = exp(j h phi), whose power spectrum is P_k = |FFT(z)_k|^2,
  normalised by the record's total power (sum P_k = 1). The unmodulated carrier puts all of it in
  one line: P = 1 at the centre;
- the resolution filter is a Gaussian whose power response is G(f) = 2^(-(2 f / w3)^2), w3 its -3 dB
  width: w3 = rbw for width "-3dB" (a spectrum analyser's RBW: 120 kHz is a power response of 1/2
  at +-60 kHz), w3 = rbw / sqrt(2) for "-6dB" (CISPR: the amplitude response is 1/2 at +-rbw/2);
- the reading at centre fc is R(fc) = sum_k P_k G(f_k - fc), maximised over fc on a grid of w3 / GRID
  or finer (a single line halfway between two centres reads 3.01 / GRID^2 dB low: 0.003 dB at 32);
  the unmodulated carrier reads 1, so the reduction is -10 log10(max R), positive when the peak falls;
- the quasi-peak reading (CISPR band C/D: 120 kHz at -6 dB, charge 1 ms, discharge 550 ms) is that of
  the detector driven by the envelope |y(t)| of the same Gaussian filter's output (amplitude response
  sqrt(G)), solved for its periodic equilibrium over the record, at the centre giving the highest
  reading, against the same detector on the unmodulated carrier.

The phase is smooth, so a sampling rate of one point a reference period serves wherever the spectrum
of exp(j h phi) lies well inside +-fs/2: a share above ALIAS of its power beyond +-EDGE fs fails (the
rate is too low: the spectrum folds back). So do a record too short for the filter (its -3 dB width
spans fewer than MIN_BINS bins of 1/T), a rate below FS_PER_W3 filter widths, and a missing, empty or
non-finite input: each raises MeasureError.
"""
import math

import numpy as np

from .signals import MeasureError

MIN_BINS = 4          # the filter's -3 dB width spans at least this many bins of 1/T (T: the record)
GRID = 32             # centres per -3 dB width in the search for the highest reading
EDGE = 0.4            # the envelope's spectrum must lie inside +-EDGE fs ...
ALIAS = 1e-5          # ... but for this share of its power (else fs is too low: it would fold back)
FS_PER_W3 = 8         # fs must hold the filter: fs >= FS_PER_W3 x w3 (G(fs/2) <= 2^-256)
TAU_CHARGE = 1e-3     # CISPR 16-1-1, band C/D quasi-peak detector: electrical charge time constant (s)
TAU_DISCHARGE = 0.55  # and discharge time constant (s)
QP_SPAN = 4           # the quasi-peak envelope keeps the bins within +-QP_SPAN w3 of the centre
                      # (amplitude response there 2^-32)
QP_SAMPLES = 64       # envelope samples per 1 / w3
QP_COARSE = 8         # quasi-peak centres: first a grid of w3 / QP_COARSE ...
QP_FINE = 64          # ... then w3 / QP_FINE around its best QP_KEEP local maxima
QP_KEEP = 3
QP_FLOOR = 1e-3       # quasi-peak centres whose power reading lies 30 dB below the best are not tried
QP_BLOCK = 2 ** 20    # envelope samples computed at once
WIDTHS = {"-3dB": 1.0, "-6dB": 1 / math.sqrt(2)}   # w3 / rbw


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be finite and positive, not {value!r}")
    return value


def _array(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None


def _envelope_spectrum(phase_rad, fs_hz, rbw3_hz, harmonic):
    """Complex line amplitudes Z_k of exp(j h phi) (sum |Z_k|^2 = 1), in the FFT's order, and the bin
    width 1/T, after the checks on the record, the harmonic and the sampling rate."""
    phase = _array(phase_rad, "the excess phase")
    if phase.ndim != 1 or phase.size == 0:
        raise MeasureError("the excess phase must be a non-empty one-dimensional record")
    if not np.all(np.isfinite(phase)):
        raise MeasureError("the excess phase holds a value that is not finite")
    if not (isinstance(harmonic, (int, np.integer)) and not isinstance(harmonic, bool) and harmonic >= 1):
        raise MeasureError(f"the harmonic is a whole number from 1, not {harmonic!r}")
    n = phase.size
    df = fs_hz / n
    if rbw3_hz < MIN_BINS * df:
        raise MeasureError(f"the record of {n / fs_hz * 1e6:.4g} us is too short: the filter's -3 dB width of "
                           f"{rbw3_hz / 1e3:.4g} kHz spans {rbw3_hz / df:.3g} bins of 1/T, fewer than {MIN_BINS}; "
                           f"it needs {MIN_BINS / rbw3_hz * 1e6:.4g} us or more")
    if fs_hz < FS_PER_W3 * rbw3_hz:
        raise MeasureError(f"a sampling rate of {fs_hz / 1e6:.4g} MHz does not hold a filter of {rbw3_hz / 1e3:.4g} kHz"
                           f" (-3 dB): it needs {FS_PER_W3} times its width or more")
    z = np.fft.fft(np.exp(1j * harmonic * phase)) / n
    power = np.abs(z) ** 2
    f = np.fft.fftfreq(n, 1 / fs_hz)
    outside = power[np.abs(f) > EDGE * fs_hz].sum() / power.sum()
    if outside > ALIAS:
        raise MeasureError(f"{outside:.2g} of the envelope's power lies beyond +-{EDGE:g} fs: a sampling rate of "
                           f"{fs_hz / 1e6:.4g} MHz is too low for this phase at harmonic {harmonic}")
    return z / math.sqrt(power.sum()), df


def _rbw3(rbw_hz, width):
    if width not in WIDTHS:
        raise MeasureError(f"the width is one of {', '.join(WIDTHS)}, not {width!r}")
    return _positive(rbw_hz, "the resolution bandwidth") * WIDTHS[width]


def _gain(offset_hz, rbw3_hz):
    """The Gaussian filter's power response at offset_hz from its centre."""
    return 2.0 ** (-(2 * offset_hz / rbw3_hz) ** 2)


def _power_readings(power, df, rbw3_hz, steps):
    """The power reading R(fc) = sum_k P_k G(f_k - fc) at every centre fc = (m + u / steps) df
    (m a bin, u = 0 .. steps - 1): one circular correlation a sub-step. Returns (centres, R)."""
    n = power.size
    bins = np.fft.fftfreq(n, 1 / n)                   # signed bin offsets, as the FFT orders them
    spectrum = np.fft.fft(power)
    centres, reading = [], []
    for u in range(steps):
        kernel = _gain((bins - u / steps) * df, rbw3_hz)
        reading.append(np.fft.ifft(spectrum * np.conj(np.fft.fft(kernel))).real)
        centres.append((bins + u / steps) * df)
    return np.concatenate(centres), np.concatenate(reading)


def peak_reduction_db(phase_rad, fs_hz, rbw_hz, harmonic=1, width="-3dB", grid=GRID):
    """Reduction (dB) of the highest power within a Gaussian RBW against the unmodulated carrier's.

    phase_rad: the excess phase over whole modulation periods at fs_hz; rbw_hz: the filter's width at
    `width` ("-3dB" or "-6dB"); harmonic: the harmonic read (its phase is harmonic x phase_rad);
    grid: centres per -3 dB width, at least (a test checks that 4 x GRID moves no reading by 0.01 dB).
    """
    fs_hz = _positive(fs_hz, "the sampling rate")
    rbw3 = _rbw3(rbw_hz, width)
    z, df = _envelope_spectrum(phase_rad, fs_hz, rbw3, harmonic)
    if not (isinstance(grid, int) and grid >= 1):
        raise MeasureError(f"the centre grid is a whole number of points per width, not {grid!r}")
    _, reading = _power_readings(np.abs(z) ** 2, df, rbw3, math.ceil(grid * df / rbw3))
    return -10 * math.log10(float(reading.max()))


def rbw_spectrum(phase_rad, fs_hz, rbw_hz, harmonic=1, width="-3dB"):
    """What a spectrum analyser shows: the power within the Gaussian RBW at each centre offset from the
    carrier (Hz, ascending, one a bin and finer, as peak_reduction_db reads it), in dB against the
    unmodulated carrier's peak (0 dB), for the harmonic's phase harmonic x phase_rad. For plots; the
    figures are peak_reduction_db's."""
    fs_hz = _positive(fs_hz, "the sampling rate")
    rbw3 = _rbw3(rbw_hz, width)
    z, df = _envelope_spectrum(phase_rad, fs_hz, rbw3, harmonic)
    centres, reading = _power_readings(np.abs(z) ** 2, df, rbw3, math.ceil(GRID * df / rbw3))
    order = np.argsort(centres)
    return centres[order], 10 * np.log10(np.maximum(reading[order], 1e-30))


def _qp_equilibrium(envelope, dt_s):
    """Periodic equilibrium of the quasi-peak detector driven by envelope (rows: one periodic envelope
    each, sampled every dt_s, held over each step); the mean of its output over the period, a row.

    The detector: dV/dt = (A - V) / TAU_CHARGE while A > V (an ideal diode), less V / TAU_DISCHARGE
    always; each step is solved exactly with A held. The equilibrium is the V0 that one period returns
    to itself, found by Newton's method on V(T; V0) - V0 from the bound A_max tau_d / (tau_c + tau_d).
    """
    a = np.atleast_2d(np.asarray(envelope, dtype=float))
    share = TAU_DISCHARGE / (TAU_CHARGE + TAU_DISCHARGE)       # a steady A charges V to share x A
    e_charge = math.exp(-dt_s * (1 / TAU_CHARGE + 1 / TAU_DISCHARGE))
    e_discharge = math.exp(-dt_s / TAU_DISCHARGE)
    target = share * a                                        # (rows, steps)
    v0 = share * a.max(axis=1)
    for _ in range(60):
        v, slope, total = v0.copy(), np.ones_like(v0), np.zeros_like(v0)
        for k in range(a.shape[1]):
            total += v
            charge = a[:, k] > v
            v = np.where(charge, target[:, k] + (v - target[:, k]) * e_charge, v * e_discharge)
            slope *= np.where(charge, e_charge, e_discharge)
        miss = v - v0
        if np.all(np.abs(miss) <= 1e-10 * share * np.maximum(a.max(axis=1), 1e-300)):
            return total / a.shape[1]
        v0 = v0 - miss / (slope - 1)
    raise MeasureError("the quasi-peak detector's periodic equilibrium did not converge")


def quasi_peak_reduction_db(phase_rad, fs_hz, rbw_hz=120e3, harmonic=1):
    """Reduction (dB) of the CISPR quasi-peak reading (band C/D) against the unmodulated carrier's.

    The filter is the Gaussian of width rbw_hz at -6 dB (CISPR's definition; 120 kHz for bands C/D);
    the detector charges with 1 ms and discharges with 550 ms, driven by the envelope of the filter's
    output at each centre, and is solved for its periodic equilibrium over the record (one period of a
    periodic signal). Its reading is the mean of its output over that period; the highest over the
    centres counts (a grid of w3 / QP_COARSE or finer over the centres whose power reading lies within 30 dB of
    the best, then w3 / QP_FINE around its best local maxima). The unmodulated carrier reads
    tau_d / (tau_c + tau_d) through the same detector: its reduction is 0 dB.

    Left out: the meter's own (mechanical) time constant, which a reading taken as the mean over the
    period stands in for; CISPR's pulse-response check of the detector (no test here against the
    standard's table of readings against pulse repetition rate); the standard's filter mask (the
    filter is a Gaussian of the same -6 dB width).
    """
    fs_hz = _positive(fs_hz, "the sampling rate")
    rbw3 = _rbw3(rbw_hz, "-6dB")
    z, df = _envelope_spectrum(phase_rad, fs_hz, rbw3, harmonic)
    n = z.size
    power = np.abs(z) ** 2
    half = math.ceil(QP_SPAN * rbw3 / df)                     # bins kept each side of the centre
    samples = max(2 ** math.ceil(math.log2(QP_SAMPLES * rbw3 * n / fs_hz)), 2 * half + 2)
    offsets = np.arange(-half, half + 1)

    def readings(centres):
        # the filter's output at each centre, shifted to its nearest bin: sum_j Z_(m+j) sqrt(G) e^(j 2 pi j t / T)
        m = np.rint(centres / df).astype(int)
        amp = z[(m[:, None] + offsets) % n] * np.sqrt(_gain(offsets * df - (centres - m * df)[:, None], rbw3))
        lines = np.zeros((centres.size, samples), complex)
        lines[:, offsets % samples] = amp
        envelope = np.abs(np.fft.ifft(lines, axis=1)) * samples
        return _qp_equilibrium(envelope, n / fs_hz / samples)

    def blocks(centres):                                      # a few million envelope samples at a time
        size = max(1, QP_BLOCK // samples)
        return np.concatenate([readings(centres[i:i + size]) for i in range(0, centres.size, size)])

    # the coarse grid: w3 / QP_COARSE between bins, or every stride-th bin of a long record
    coarse, reading = _power_readings(power, df, rbw3, math.ceil(QP_COARSE * df / rbw3))
    order = np.argsort(coarse)[::max(1, math.floor(rbw3 / (QP_COARSE * df)))]
    coarse = coarse[order][reading[order] >= QP_FLOOR * reading.max()]
    qp = blocks(coarse)
    peaks = [i for i in range(qp.size) if qp[i] >= qp[max(i - 1, 0)] and qp[i] >= qp[min(i + 1, qp.size - 1)]]
    best = float(qp.max())
    for i in sorted(peaks, key=lambda i: -qp[i])[:QP_KEEP]:
        step = rbw3 / QP_FINE
        fine = coarse[i] + step * np.arange(-QP_FINE // QP_COARSE, QP_FINE // QP_COARSE + 1)
        best = max(best, float(blocks(fine).max()))
    share = TAU_DISCHARGE / (TAU_CHARGE + TAU_DISCHARGE)
    return -20 * math.log10(best / share)


def excess_phase(t_s, phase_cycles, f0_hz, fs_hz):
    """The excess phase (radians) of a clock at a uniform rate fs_hz over its record's whole span.

    t_s: the record's times (s), rising, possibly non-uniform (one point a reference edge, say);
    phase_cycles: the clock's phase (cycles) there; f0_hz: the nominal frequency. The record from t_s[0]
    to t_s[-1] stands for one period of a periodic signal (whole modulation periods): the samples are at
    t_s[0] + k / fs_hz, k = 0 .. K - 1, K = (t_s[-1] - t_s[0]) fs_hz, which must be a whole number (to
    1 % of a sample); the end point starts the next period and is not repeated. The phase is smooth
    between the record's points and is interpolated linearly there; the phase at t_s[0] is taken out.
    """
    t, phase = _array(t_s, "the record's times"), _array(phase_cycles, "the record's phase")
    f0_hz, fs_hz = _positive(f0_hz, "the nominal frequency"), _positive(fs_hz, "the sampling rate")
    if t.ndim != 1 or t.shape != phase.shape or t.size < 2:
        raise MeasureError("a phase record needs matching one-dimensional times and phases, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(phase))):
        raise MeasureError("a phase record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the times of a phase record do not rise")
    span = (t[-1] - t[0]) * fs_hz
    count = round(span)
    if abs(span - count) > 0.01:
        raise MeasureError(f"the record spans {span:.4f} sampling periods, not a whole number")
    if count < 2 * MIN_BINS:
        raise MeasureError(f"the record spans {count} sampling periods, fewer than {2 * MIN_BINS}")
    rel = t - t[0]
    excess = (phase - phase[0]) - f0_hz * rel                 # cycles, relative to the record's start
    return 2 * np.pi * np.interp(np.arange(count) / fs_hz, rel, excess)
