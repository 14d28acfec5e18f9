# ------------------------------------------------------------------------
# phasenoise.py   impulse sensitivity, phase noise and integrated jitter
# ------------------------------------------------------------------------

"""Phase noise of an oscillator from its impulse sensitivity function.

A small charge q put into a ring node at phase x of the cycle moves every
later edge by the same time, a phase step of Gamma(x) q / q_max. The
sensitivity h(x) = Gamma(x) / q_max (rad/C) is what the kicks measure, so
q_max never has to be known. A noise current of one-sided density S(x, f)
at that node then gives the single-sideband phase noise (Hajimiri)

    L(f) = [mean(h^2 S_white) + mean(h sqrt(S_flicker(f)))^2] / (2 (2 pi f)^2)

The white part folds in through the whole ISF, the flicker part only
through its DC value, which sets the 1/f^3 corner. Profiles are kept as
linear single-sideband densities (rad^2/Hz) and written in dBc/Hz.
"""

from pathlib import Path

import numpy as np

from .table import WaveformError

# ---------------------------------------------------------------- kicks
def kick_sensitivity(edges_plus, edges_minus, kicks, charge, settle=2.5, before=2.0):
    """Phase of each kick in the cycle (0 to 1) and the sensitivity h in rad/C.

    The two runs carry kicks of +charge and -charge at the same times, so
    the even-order error of the kick cancels in their difference. Each
    kick's time shift is the change of (plus - minus) edge times from the
    edges up to `before` cycles ahead of it to those from `settle` cycles
    after it up to the next kick. An earlier edge is a phase advance."""
    plus = np.asarray(edges_plus, dtype=float)
    minus = np.asarray(edges_minus, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if charge <= 0 or not np.isfinite(charge):
        raise WaveformError(f"kick charge must be positive, not {charge!r}")
    if kicks.size < 4:
        raise WaveformError(f"{kicks.size} kicks, four or more needed")
    if np.any(np.diff(kicks) <= 0):
        raise WaveformError("kick times must increase")
    count = min(plus.size, minus.size)
    if count < 8:
        raise WaveformError(f"{count} edges in a kick run, eight or more needed")
    plus, minus = plus[:count], minus[:count]
    period = float(np.median(np.diff(plus)))
    if np.any(np.abs(plus - minus) > period / 4):
        raise WaveformError("the two kick runs' edges do not pair up")
    offset = plus - minus
    middle = (plus + minus) / 2

    phases, values = [], []
    for index, kick in enumerate(kicks):
        following = kicks[index + 1] if index + 1 < kicks.size else np.inf
        ahead = (middle < kick - 0.1 * period) & (middle > kick - before * period)
        after = (middle > kick + settle * period) & (middle < following - 0.2 * period)
        if np.count_nonzero(ahead) < 1 or np.count_nonzero(after) < 2:
            raise WaveformError(f"kick {index} at {kick:.4g} s has too few edges around it")
        shift = offset[after].mean() - offset[ahead].mean()
        last = middle[middle < kick][-1]
        phases.append(((kick - last) / period) % 1.0)
        values.append(-2 * np.pi * shift / period / (2 * charge))
    return np.array(phases), np.array(values)


def periodic_curve(phases, values, points=64):
    """Values on a uniform grid of phases 0 to 1, linear between the
    measured points and wrapped around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.size != values.size:
        raise WaveformError(f"{phases.size} phases and {values.size} values, four pairs needed")
    if not np.all(np.isfinite(values)):
        raise WaveformError("a sensitivity is NaN or infinite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    grid = np.arange(points) / points
    return np.interp(grid, np.r_[phases - 1, phases, phases + 1], np.r_[values, values, values])


def shifted(curve, delay):
    """A periodic curve on a uniform grid, delayed by a share of the cycle."""
    curve = np.asarray(curve, dtype=float)
    grid = np.arange(curve.size) / curve.size
    return np.interp((grid - delay) % 1.0, np.r_[grid, 1.0], np.r_[curve, curve[0]])


def isf_figures(curve):
    """RMS and DC value of a sensitivity curve on a uniform grid."""
    curve = np.asarray(curve, dtype=float)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


# ---------------------------------------------------------------- ring phase noise
def ring_phase_noise(frequency, sensitivity, white, flicker):
    """White and flicker parts of the single-sideband phase noise (rad^2/Hz).

    sensitivity[k, j] is h at the node of source k at sample j of a cycle,
    white[k, j] the source's white density (A^2/Hz) there, and
    flicker[k, j, m] its flicker density at frequency[m]."""
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.ndim != 2 or white.shape != sensitivity.shape:
        raise WaveformError(f"sensitivity {sensitivity.shape} and white {white.shape} must match, sources by samples")
    if flicker.shape != sensitivity.shape + frequency.shape:
        raise WaveformError(f"flicker {flicker.shape} must be {sensitivity.shape + frequency.shape}")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(frequency <= 0):
        raise WaveformError("a noise density is negative or a frequency is not positive")
    scale = 1 / (2 * (2 * np.pi * frequency) ** 2)
    white_part = np.sum(np.mean(sensitivity ** 2 * white, axis=1)) * scale
    dc = np.mean(sensitivity[:, :, None] * np.sqrt(flicker), axis=1)
    flicker_part = np.sum(dc ** 2, axis=0) * scale
    return white_part, flicker_part


def frequency_noise(frequency, gain, density):
    """SSB phase noise of an oscillator whose frequency moves by gain (Hz/V)
    for each volt of an input noise of density (V^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return gain ** 2 * np.asarray(density, dtype=float) / (2 * frequency ** 2)


def corner_frequency(frequency, white, flicker):
    """Frequency where the flicker part meets the white part, by log
    interpolation; the lowest or highest frequency when they do not cross."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.log(np.asarray(flicker, dtype=float) / np.asarray(white, dtype=float))
    crossing = np.flatnonzero((ratio[:-1] > 0) & (ratio[1:] <= 0))
    if crossing.size == 0:
        return float(frequency[0] if ratio[0] <= 0 else frequency[-1])
    k = crossing[0]
    share = ratio[k] / (ratio[k] - ratio[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))


# ---------------------------------------------------------------- integration
def integrated_phase(frequency, ssb, low, high):
    """Phase variance (rad^2), twice the integral of the SSB density from
    low to high. The profile is taken as a power law between its points,
    which is exact for the 1/f^2 and 1/f^3 slopes of an oscillator."""
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != ssb.size:
        raise WaveformError(f"{frequency.size} frequencies and {ssb.size} densities, two pairs needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ssb))):
        raise WaveformError("the profile holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveformError("profile frequencies must be positive and rising")
    if np.any(ssb <= 0):
        raise WaveformError("a phase-noise density is not positive")
    if not 0 < low < high:
        raise WaveformError(f"integration limits {low!r} and {high!r} are out of order")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise WaveformError(f"the profile spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                            f"not {low:.4g} to {high:.4g} Hz")

    log_f, log_l = np.log(frequency), np.log(ssb)
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    points = np.r_[edges[0], log_f[inside], edges[1]]
    values = np.interp(points, log_f, log_l)

    f1, f2 = np.exp(points[:-1]), np.exp(points[1:])
    l1 = np.exp(values[:-1])
    slope = np.diff(values) / np.diff(points)
    ratio = f2 / f1
    power = slope + 1
    near = np.abs(power) < 1e-9
    area = np.where(near, l1 * f1 * np.log(ratio),
                    l1 * f1 * (ratio ** np.where(near, 1.0, power) - 1) / np.where(near, 1.0, power))
    return float(2 * np.sum(area))


def rms_jitter(frequency, ssb, low, high, carrier):
    """RMS jitter (s) of a carrier from its SSB phase-noise profile."""
    if not carrier > 0:
        raise WaveformError(f"carrier frequency must be positive, not {carrier!r}")
    return float(np.sqrt(integrated_phase(frequency, ssb, low, high)) / (2 * np.pi * carrier))


def to_dbc(ssb):
    return 10 * np.log10(np.asarray(ssb, dtype=float))


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


def at_frequency(frequency, ssb, target):
    """SSB density at one frequency, by log interpolation inside the profile."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise WaveformError(f"{target:.4g} Hz lies outside the profile")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(np.asarray(ssb, dtype=float)))))


# ---------------------------------------------------------------- loop shaping
def vco_shaping(open_loop):
    """|1 / (1 + G)|^2, the high-pass that the loop puts on the oscillator."""
    return np.abs(1 / (1 + np.asarray(open_loop, dtype=complex))) ** 2


def reference_shaping(open_loop):
    """|G / (1 + G)|^2, the low-pass on phase at the comparison, times N
    when the input is in the output's phase."""
    open_loop = np.asarray(open_loop, dtype=complex)
    return np.abs(open_loop / (1 + open_loop)) ** 2


def current_shaping(frequency, open_loop, impedance, kvco):
    """|phase out / noise current into vctrl|^2 in rad^2/A^2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.abs(np.asarray(impedance) * 2 * np.pi * kvco / s / (1 + np.asarray(open_loop))) ** 2


def resistor_shaping(frequency, open_loop, r, c1, c2, kvco):
    """|phase out / noise voltage in series with R|^2 in rad^2/V^2. The
    pump is a current source, so the voltage divides between C2 and the
    R-C1 branch."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    return np.abs(divider * 2 * np.pi * kvco / s / (1 + np.asarray(open_loop))) ** 2


# ---------------------------------------------------------------- profile table
def write_profile(path, frequency, columns, comment):
    """Frequency and each named SSB profile in dBc/Hz, one row a frequency."""
    names = list(columns)
    lines = [f"# {comment}", "frequency_hz " + " ".join(names)]
    for index, value in enumerate(frequency):
        lines.append(f"{value:.6e} " + " ".join(f"{to_dbc(columns[name][index]):.4f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_profile(path, needed=()):
    """Frequency and profiles (linear SSB) back from a profile table."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty profile table")
    names = lines[0].split()
    if not names or names[0] != "frequency_hz" or len(names) < 2:
        raise WaveformError(f"{path}: header must start with frequency_hz and name a profile")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}: row {number} has {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: row {number} is not numeric") from None
    data = np.array(rows)
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: {data.shape[0]} rows, two or more needed")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinity in the table")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: frequencies do not rise")
    for name in needed:
        if name not in names:
            raise WaveformError(f"{path}: no column {name!r}")
    return data[:, 0], {name: from_dbc(data[:, k]) for k, name in enumerate(names) if k}
