"""Host conversion from code ratio to temperature, and its two-point trim.

The host reads x = code_ref/code_temp, which rises nearly in proportion to absolute
temperature, and converts it as T = a + b*x + c*x**2. c is a constant of the macro,
and a and b come from two trim points at T1 = 0 C and T2 = 100 C:

    b = (T2 - T1)/(x2 - x1) - c*(x1 + x2)
    a = T1 - b*x1 - c*x1**2

Each trim point's x is the mean of the ratios of 16 readings.
"""

import numpy as np

# the least worst error after trim for the model's unquantised x at tt and 1.2 V over
# -40 to 125 C (`make host-constant` on the thermometer bench, model of commit 4fab8fe)
HOST_C = -108.2
TRIM_C = (0.0, 100.0)
TRIM_READINGS = 16


def coefficients(x1, x2, c, t1=TRIM_C[0], t2=TRIM_C[1]):
    if not x2 > x1:
        raise ValueError(f"trim ratios out of order: {x1} at {t1} C, {x2} at {t2} C")
    b = (t2 - t1) / (x2 - x1) - c * (x1 + x2)
    a = t1 - b * x1 - c * x1**2
    return a, b


def temperature(x, a, b, c):
    return a + b * np.asarray(x) + c * np.asarray(x) ** 2


def fit_curvature(x, temps):
    """c that leaves the least worst error after the two-point trim, on a 0.1 grid."""
    x, temps = np.asarray(x, float), np.asarray(temps, float)
    x1, x2 = np.interp(TRIM_C, temps, x)
    best = None
    for c in np.arange(-300.0, 300.0, 0.1):
        a, b = coefficients(x1, x2, c)
        worst = np.max(np.abs(temperature(x, a, b, c) - temps))
        if best is None or worst < best[1]:
            best = (float(c), float(worst))
    return best
