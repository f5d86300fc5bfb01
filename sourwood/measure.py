# =============================================================================
# measure.py  --  figures from ngspice results
# =============================================================================

import math

import numpy as np


class WrdataError(ValueError):
    pass


# -----------------------------------------------------------------------------
# ngspice wrdata files
# -----------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, count, complex_values=False):
    """Return (scale, vectors) from a wrdata file that holds count vectors.

    Both ngspice layouts are read: a scale column ahead of every vector (the
    default) and a single scale column (wr_singlescale), with or without the
    header line of wr_vecnames. A complex vector takes a real and an
    imaginary column.
    """
    width = 2 if complex_values else 1
    per_vector = count * (width + 1)
    single = 1 + count * width

    with open(path) as file:
        lines = file.read().splitlines()

    header = None
    rows = []
    blank = None
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            blank = blank or number
            continue
        if blank:
            raise WrdataError(f"{path}:{blank}: blank line inside the data")
        if header is None and not rows and not _is_number(tokens[0]):
            header = (number, tokens)
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise WrdataError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value is not finite")
        rows.append((number, values))

    if not rows:
        raise WrdataError(f"{path}: no data")

    columns = len(rows[0][1])
    if columns not in (per_vector, single):
        kind = "complex" if complex_values else "real"
        raise WrdataError(f"{path}:{rows[0][0]}: {columns} columns, expected {per_vector} "
                          f"or {single} for {count} {kind} vectors")
    for number, values in rows:
        if len(values) != columns:
            raise WrdataError(f"{path}:{number}: {len(values)} columns, expected {columns}")
    if header and len(header[1]) != columns:
        raise WrdataError(f"{path}:{header[0]}: header has {len(header[1])} names "
                          f"for {columns} columns")

    data = np.array([values for _, values in rows])
    scale = data[:, 0]

    # Some column counts fit both layouts with different vector counts, for
    # example two real vectors with their own scales and three with one.
    if columns != per_vector and columns % (width + 1) == 0:
        if np.array_equal(data[:, ::width + 1], np.repeat(scale[:, None], columns // (width + 1), 1)):
            raise WrdataError(f"{path}: holds {columns // (width + 1)} vectors with their own "
                              f"scales, not {count}")

    if columns == per_vector and count > 1:
        scales = data[:, ::width + 1]
        if not np.allclose(scales, scale[:, None], rtol=1e-9, atol=0):
            raise WrdataError(f"{path}: the vectors have different scales")
        values = np.delete(data, np.s_[::width + 1], axis=1)
    else:
        values = data[:, 1:]

    if complex_values:
        vectors = [values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(count)]
    else:
        vectors = [values[:, k] for k in range(count)]
    return scale, vectors


# -----------------------------------------------------------------------------
# Distortion
# -----------------------------------------------------------------------------

def thd_db(t, v, f0, harmonics=5):
    """THD in dB from the 2nd up to the given harmonic of a tone at f0.

    The last whole periods of the record are resampled onto a uniform grid,
    so a transient with variable steps can be passed directly.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    period = 1.0 / f0

    if harmonics < 2:
        raise ValueError("harmonics must be at least 2")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    periods = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("the record is shorter than one period")

    # Linear resampling adds its own harmonics at about (2 pi h / period)^2 / 8,
    # so steps longer than period/200 are refused rather than measured.
    start = t[-1] - periods * period
    first = max(np.searchsorted(t, start) - 1, 0)
    step = np.max(np.diff(t[first:]))
    if step > period / 200:
        raise ValueError(f"time step {step:.3g} s exceeds period/200; limit the step")

    points = max(256, 4 * harmonics)
    grid = start + np.arange(periods * points) * (period / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no tone at f0")
    distortion = math.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    return 20 * math.log10(distortion / fundamental)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def loop_gain_tian(a, b, c, d):
    """Loop gain T from the two AC runs of Tian's method.

    The probe is a voltage source vi with its negative node on the driving
    side x of the cut and a current source from x to ground (ngspice
    "ii x 0", which pulls current out of x):

        vi y x dc 0 ac {vac}
        ii x 0 dc 0 ac {iac}

    The voltage run (vac=1, iac=0) gives a = v(x), b = i(vi), and the current
    run (vac=0, iac=1) gives c = v(x), d = i(vi). T is then the return ratio,
    positive at low frequency for negative feedback.
    """
    a, b, c, d = (np.asarray(x, complex) for x in (a, b, c, d))
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def phase_margin(freq, T):
    """Return (margin in degrees, crossover in Hz), the smallest over every falling unity crossing of |T|.

    A loop inside an outer loop can start below unity and cross it twice,
    so every crossing where |T| falls through 1 is judged.
    """
    freq = np.asarray(freq, float)
    T = np.asarray(T, complex)

    if T[0].real <= 0:
        raise ValueError("T is not positive at the lowest frequency; check the probe orientation")
    log_magnitude = np.log(np.abs(T))
    falling = np.nonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))[0] + 1
    if falling.size == 0:
        raise ValueError("|T| never crosses 1")

    phase = np.degrees(np.unwrap(np.angle(T)))
    crossings = []
    for k in falling:
        u = log_magnitude[k - 1] / (log_magnitude[k - 1] - log_magnitude[k])
        log_fc = math.log(freq[k - 1]) + u * (math.log(freq[k]) - math.log(freq[k - 1]))
        phase_fc = phase[k - 1] + u * (phase[k] - phase[k - 1])
        margin = (180.0 + phase_fc) % 360.0
        crossings.append((margin - 360.0 if margin > 180.0 else margin, math.exp(log_fc)))
    return min(crossings)
