# ------------------------------------------------------------------------
# filterfit.py   R, C1 and C2 from the filter's admittance
# ------------------------------------------------------------------------

import numpy as np

from .table import WaveformError

ITERATIONS = 6


def filter_from_admittance(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2.

    Y(s) = s C2 + s C1 / (1 + s R C1) is rearranged as
    Y = -tau s Y + (C1 + C2) s + tau C2 s^2 with tau = R C1, which is linear
    in tau, C1 + C2 and tau C2, and solved by least squares.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 3 or frequency.size != admittance.size:
        raise WaveformError(f"{frequency.size} frequencies and {admittance.size} admittances, three pairs needed")
    if not np.all(np.isfinite(admittance)):
        raise WaveformError("admittance holds NaN or infinity")

    s = 2j * np.pi * frequency
    # Each row is scaled by 1/(|Y| |1 + s tau|) with tau from the pass
    # before, so the residual approaches the relative error of Y itself.
    tau = 0.0
    for _ in range(ITERATIONS):
        weight = 1 / (np.abs(admittance) * np.abs(1 + s * tau))
        columns = np.stack([-s * admittance, s, s * s], axis=1) * weight[:, None]
        target = admittance * weight
        system = np.vstack([columns.real, columns.imag])
        values = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(system, axis=0)
        solution, *_ = np.linalg.lstsq(system / scale, values, rcond=None)
        tau, total, product = solution / scale

    if tau <= 0 or total <= 0 or product <= 0:
        raise WaveformError("the admittance does not fit a series R-C in parallel with C")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise WaveformError("the admittance gives a negative C1")
    return float(tau / c1), float(c1), float(c2)
