import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from measure import (MeasureError, column, core_frequency, frequency_at_step, period_window, point_label,  # noqa: E402,F401
                     read_waves, uniform_step)


def phasor(time, values, frequency, start):
    points, stop = period_window(time, frequency, start)
    samples = np.interp(points, time, values)
    return complex(np.trapezoid(samples * np.exp(-2j * np.pi * frequency * points), points) * 2 / (stop - start))


def step_factor(frequency, step):
    # the trapezoidal rule at a fixed step h turns d/dt of a line at f into j 2 pi f tan(pi f h) / (pi f h)
    angle = math.pi * frequency * step
    return math.tan(angle) / angle


def admittance(time, vdiff, current_p, current_n, frequency, start, step=None, reference=None):
    # the pin currents flow into the block; a run at step, read as if at the step reference, has its
    # susceptance scaled by the ratio of the two steps' factors
    voltage = phasor(time, vdiff, frequency, start)
    if abs(voltage) < 1e-6:
        raise MeasureError("no drive across TP and TN")
    value = phasor(time, (current_p - current_n) / 2, frequency, start) / voltage
    if step is None:
        return value
    return complex(value.real, value.imag * step_factor(frequency, reference) / step_factor(frequency, step))


def capacitance(admittance_value, frequency):
    return admittance_value.imag / (2 * math.pi * frequency)
