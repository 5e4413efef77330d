"""Host conversion from code ratio to temperature, and its two-point trim.

The host reads x = code_ref/code_temp, which rises nearly in proportion to absolute
temperature, and converts it as T = a + b*x + c*x**2. c is a constant of the macro,
and a and b come from two trim points at T1 = 0 C and T2 = 100 C:

    b = (T2 - T1)/(x2 - x1) - c*(x1 + x2)
    a = T1 - b*x1 - c*x1**2

Each trim point's x is the mean of the ratios of 16 readings.
"""

import numpy as np

# fitted to the model's unquantised x at tt and 1.2 V over -40 to 125 C
# (thermometer bench, `make host-constant`)
HOST_C = -107.0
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


def fit_quadratic(x, temps):
    """c of the least-squares quadratic through (x, T)."""
    return float(np.polyfit(x, temps, 2)[0])
