# ==============================================================================
# model_fit.py         receiver model parameters from block simulations
# ==============================================================================

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0        = 290.0
PORT_R    = 50.0
DB_SLOPE  = 20.0 / math.log(10.0)


class FitError(ValueError):
    pass

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------


def read_columns(path, columns):
    """Numeric table of at least columns columns and two rows, finite, with
    its first column ascending."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FitError(f"no record in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] < columns or data.shape[0] < 2:
        raise FitError(f"{path} has shape {data.shape}, {columns} columns needed")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path} is not a finite record in ascending order")
    return data


def read_response(path):
    """Frequency and gain in dB from ngspice's wrdata of a complex .ac vector
    (frequency, real, imaginary)."""
    data = read_columns(path, 3)
    magnitude = np.hypot(data[:, 1], data[:, 2])
    if np.any(magnitude <= 0):
        raise FitError(f"{path} holds a zero response")
    return data[:, 0], 20 * np.log10(magnitude)

# ------------------------------------------------------------------------------
# Five-stage response
# ------------------------------------------------------------------------------


def cascade_db(frequency, gain_db, hp_hz, lp_hz, stages=5):
    """Gain of identical stages, each a high-pass and a low-pass pole."""
    x = np.asarray(frequency, dtype=float) / hp_hz
    y = np.asarray(frequency, dtype=float) / lp_hz
    return gain_db + stages * 10 * np.log10(x ** 2 / (1 + x ** 2)) - stages * 10 * np.log10(1 + y ** 2)


def fit_cascade(frequency, gain_db, stages=5, span_db=20.0):
    """Least-squares fit of cascade_db to a measured curve, over the points
    within span_db of its peak. Returns the whole gain, both poles and the
    RMS residual in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or not np.all(np.isfinite(gain_db)):
        raise FitError("curve is not a finite pair of arrays")
    band = gain_db >= gain_db.max() - span_db
    if band.sum() < 8 or band.all():
        raise FitError("curve holds no band edges to fit")
    f, g = frequency[band], gain_db[band]

    # start from the -3 dB edges of identical stages
    shrink = math.sqrt(2 ** (1 / stages) - 1)
    edge = g >= g.max() - 3
    start = [g.max(), math.log(f[edge][0] * shrink), math.log(f[edge][-1] / shrink)]

    def residual(p):
        return cascade_db(f, p[0], math.exp(p[1]), math.exp(p[2]), stages) - g

    def jacobian(p):
        x2 = (f / math.exp(p[1])) ** 2
        y2 = (f / math.exp(p[2])) ** 2
        return np.column_stack([np.ones_like(f), -stages * DB_SLOPE / (1 + x2), stages * DB_SLOPE * y2 / (1 + y2)])

    # Levenberg-Marquardt on the gain and the log poles
    p = np.array(start)
    damping = 1e-3
    cost = np.sum(residual(p) ** 2)
    for _ in range(200):
        j = jacobian(p)
        a = j.T @ j
        step = np.linalg.solve(a + damping * np.diag(np.diag(a)), -j.T @ residual(p))
        trial = p + step
        trial_cost = np.sum(residual(trial) ** 2)
        if trial_cost < cost:
            p, cost, damping = trial, trial_cost, damping * 0.3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    else:
        raise FitError("fit did not converge")

    hp_hz, lp_hz = math.exp(p[1]), math.exp(p[2])
    if not (f[0] / 100 < hp_hz < lp_hz < f[-1] * 100) or not math.isfinite(p[0]):
        raise FitError(f"fit left the curve: high-pass {hp_hz:.4g} Hz, low-pass {lp_hz:.4g} Hz")
    return {"gain_db": float(p[0]), "hp_hz": hp_hz, "lp_hz": lp_hz,
            "rms_db": float(math.sqrt(cost / len(f)))}


def stage_magnitude(frequency, hp_hz, lp_hz):
    """Magnitude of one stage's two poles at frequency."""
    x, y = frequency / hp_hz, frequency / lp_hz
    return x / math.sqrt(1 + x * x) / math.sqrt(1 + y * y)

# ------------------------------------------------------------------------------
# Transient measures
# ------------------------------------------------------------------------------


def tone_amplitude(times, values, frequency, begin, end, points=8001):
    """Peak amplitude of a tone over [begin, end], by a least-squares fit of
    an offset, a slope and the tone, so slow settling does not leak in."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not times[0] <= begin < end <= times[-1]:
        raise FitError("window lies outside the record")
    if (end - begin) * frequency < 1:
        raise FitError("window holds less than one period")
    grid = np.linspace(begin, end, points)
    wave = np.interp(grid, times, values)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - begin, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, wave, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def window_mean(times, values, begin, end, points=20001):
    """Time average over [begin, end] of a record with uneven steps."""
    times = np.asarray(times, dtype=float)
    if not times[0] <= begin < end <= times[-1]:
        raise FitError("window lies outside the record")
    grid = np.linspace(begin, end, points)
    return float(np.mean(np.interp(grid, times, np.asarray(values, dtype=float))))


def slicer_trips(times, output, probe, threshold):
    """Probe values where output first rises through threshold and where it
    next falls through it."""
    output = np.asarray(output, dtype=float)
    probe = np.asarray(probe, dtype=float)
    above = output > threshold
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(rises) == 0:
        raise FitError(f"output never rises through {threshold:g}")
    falls = np.nonzero(~above[1:] & above[:-1])[0]
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise FitError(f"output never falls through {threshold:g} after its rise")

    def at(index):
        share = (threshold - output[index]) / (output[index + 1] - output[index])
        return float(probe[index] + share * (probe[index + 1] - probe[index]))

    return at(rises[0]), at(falls[0])


# ------------------------------------------------------------------------------
# Limiter, detector and noise
# ------------------------------------------------------------------------------

THETA = np.linspace(0, np.pi, 4001)


def limited_fundamental(level, drive):
    """Fundamental of level * tanh(drive * sin / level)."""
    return float(2 / np.pi * np.trapezoid(level * np.tanh(drive / level * np.sin(THETA)) * np.sin(THETA), THETA))


def limited_mean(level, drive):
    """Rectified mean of level * tanh(drive * sin / level)."""
    return float(1 / np.pi * np.trapezoid(level * np.tanh(drive / level * np.sin(THETA)), THETA))


def limiter_level(fundamental, drive):
    """Level of a tanh limiter driven by a sine of amplitude drive whose
    output has the given fundamental. The fundamental rises with the level
    towards drive, so a fundamental at or above drive is no limiting."""
    if not 0 < fundamental < 0.98 * drive:
        raise FitError(f"fundamental {fundamental:.4g} V does not limit a drive of {drive:.4g} V")
    low, high = fundamental * 0.5, fundamental * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        if limited_fundamental(middle, drive) < fundamental:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def front_noise_density(nf_db, gain):
    """Noise density at the IF (V/rtHz) of a front end with gain from the
    port's open-circuit voltage and the given noise figure, with the image
    band folded in."""
    return math.sqrt(2 * 10 ** (nf_db / 10) * 4 * BOLTZMANN * T0 * PORT_R) * gain

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------


def write_parameters(path, parameters):
    with open(path, "w") as file:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is {value}")
            file.write(f"{name} {value:.9g}\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no parameter file {path}")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a name and a value") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {fields[0]} is {value}")
        parameters[fields[0]] = value
    return parameters
