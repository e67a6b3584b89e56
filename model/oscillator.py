import math
from dataclasses import dataclass

import numpy as np

ITERATIONS = 60
BISECTIONS = 80
# the search runs this far either side of the resonances of the tank's inductance with the least
# and the largest summed block capacitance, to take in the line load and the blocks' losses
WINDOW_MARGIN = 1.25


class SolveError(Exception):
    pass


class AmplitudeOutside(SolveError):
    def __init__(self, message, below):
        super().__init__(message)
        self.below = below


@dataclass
class Table:
    amplitudes: np.ndarray
    frequencies: np.ndarray
    admittances: np.ndarray

    def __post_init__(self):
        self.amplitudes = np.asarray(self.amplitudes, dtype=float)
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.admittances = np.asarray(self.admittances, dtype=complex).reshape(len(self.amplitudes), len(self.frequencies))
        if np.any(np.diff(self.amplitudes) <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise SolveError("table amplitudes and frequencies must rise")

    @property
    def capacitances(self):
        return self.admittances.imag / (2 * math.pi * self.frequencies)

    def capacitance_conductance(self, amplitude, frequency):
        # one frequency in the table means no dependence on it
        return (bilinear(self.amplitudes, self.frequencies, self.capacitances, amplitude, frequency),
                bilinear(self.amplitudes, self.frequencies, self.admittances.real, amplitude, frequency))

    def admittance(self, amplitude, frequency):
        capacitance, conductance = self.capacitance_conductance(amplitude, frequency)
        return conductance + 2j * math.pi * frequency * capacitance


def joined(first, second):
    if not np.array_equal(first.frequencies, second.frequencies):
        raise SolveError("tables at different frequencies cannot be joined")
    amplitudes = np.concatenate((first.amplitudes, second.amplitudes))
    order = np.argsort(amplitudes)
    return Table(amplitudes[order], first.frequencies, np.concatenate((first.admittances, second.admittances))[order])


def amplitude_window(tail_current, conductance):
    # a pair that steers the whole tail current gives a fundamental of 2/pi of it; pulses drawn
    # from the tail node's capacitance reach the whole tail current at most
    if tail_current <= 0 or conductance <= 0:
        raise SolveError(f"no amplitude window from a tail current of {tail_current * 1e3:.3g} mA "
                         f"and a tank conductance of {conductance * 1e3:.3g} mS")
    high = tail_current / conductance
    return [2 / math.pi * high, high]


def bilinear(rows, columns, values, row, column):
    if not rows[0] <= row <= rows[-1]:
        raise SolveError(f"amplitude {row:.3g} V lies outside the table, {rows[0]:.3g} to {rows[-1]:.3g} V")
    along_rows = np.array([np.interp(row, rows, values[:, index]) for index in range(len(columns))])
    if len(columns) == 1:
        return float(along_rows[0])
    if not columns[0] <= column <= columns[-1]:
        raise SolveError(f"frequency {column / 1e9:.4g} GHz lies outside the table")
    return float(np.interp(column, columns, along_rows))


@dataclass
class Solution:
    frequency: float
    amplitude: float

    @property
    def carrier(self):
        return 2 * self.frequency


def frequency_window(tank, blocks):
    # each block's capacitance over its whole table, added up at its least and at its largest
    least = sum(float(np.min(block.capacitances)) for block in blocks)
    largest = sum(float(np.max(block.capacitances)) for block in blocks)
    inductance = tank.total_inductance
    if least <= 0 or inductance <= 0:
        raise SolveError(f"no frequency window from {inductance * 1e12:.4g} pH of tank and {least * 1e15:.4g} "
                         f"to {largest * 1e15:.4g} fF of blocks")
    resonance = [1 / (2 * math.pi * math.sqrt(inductance * capacitance)) for capacitance in (largest, least)]
    return [resonance[0] / WINDOW_MARGIN, resonance[1] * WINDOW_MARGIN]


def solve(tank, blocks, window=None):
    def total(amplitude, frequency):
        return tank.admittance(frequency) + sum(block.admittance(amplitude, frequency) for block in blocks)

    low, high = window or frequency_window(tank, blocks)
    amplitudes = blocks[0].amplitudes
    for block in blocks[1:]:
        amplitudes = amplitudes[(amplitudes >= block.amplitudes[0]) & (amplitudes <= block.amplitudes[-1])]
    frequency = math.sqrt(low * high)
    amplitude = float(np.median(amplitudes))
    for _ in range(ITERATIONS):
        frequency_before, amplitude_before = frequency, amplitude
        frequency = _susceptance_root(lambda value: total(amplitude, value).imag, low, high, blocks)
        amplitude = _conductance_root(lambda value: total(value, frequency).real, amplitudes)
        if abs(frequency - frequency_before) < 1e-9 * frequency and abs(amplitude - amplitude_before) < 1e-7:
            return Solution(frequency, amplitude)
    raise SolveError(f"no fixed point after {ITERATIONS} iterations")


def _susceptance_root(susceptance, low, high, blocks):
    for block in blocks:
        if len(block.frequencies) > 1:
            low, high = max(low, block.frequencies[0]), min(high, block.frequencies[-1])
    if low >= high or susceptance(low) > 0 or susceptance(high) < 0:
        raise SolveError(f"the susceptance has no zero in the frequency window, {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _conductance_root(conductance, amplitudes):
    values = [conductance(amplitude) for amplitude in amplitudes]
    for index in range(len(values) - 1):
        if values[index] <= 0 < values[index + 1]:
            low, high = amplitudes[index], amplitudes[index + 1]
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                if conductance(middle) <= 0:
                    low = middle
                else:
                    high = middle
            return (low + high) / 2
    window = f"between {amplitudes[0]:.3g} and {amplitudes[-1]:.3g} V, from {values[0] * 1e3:.3g} to {values[-1] * 1e3:.3g} mS"
    if values[0] > 0 and values[-1] <= 0:
        raise SolveError(f"the net conductance falls with amplitude and does not cross zero {window}")
    raise AmplitudeOutside(f"the net conductance does not cross zero {window}", below=values[0] > 0)


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def worst_error(pairs):
    if not pairs:
        raise SolveError("no points to compare")
    errors = [(error_pct(model, transistors), label) for label, model, transistors in pairs]
    return max(errors)
