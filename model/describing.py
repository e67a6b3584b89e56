import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from measure import MeasureError, column, core_frequency, period_window, point_label, read_waves  # noqa: E402,F401


def phasor(time, values, frequency, start):
    points, stop = period_window(time, frequency, start)
    samples = np.interp(points, time, values)
    return complex(np.trapezoid(samples * np.exp(-2j * np.pi * frequency * points), points) * 2 / (stop - start))


def admittance(time, vdiff, current_p, current_n, frequency, start):
    # the pin currents flow into the block
    voltage = phasor(time, vdiff, frequency, start)
    if abs(voltage) < 1e-6:
        raise MeasureError("no drive across TP and TN")
    return phasor(time, (current_p - current_n) / 2, frequency, start) / voltage


def capacitance(admittance_value, frequency):
    return admittance_value.imag / (2 * math.pi * frequency)
