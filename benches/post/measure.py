import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MIN_ROWS = 300
MIN_PERIODS = 5
MIN_SWING_V = 1e-3
BIAS_LIMIT_V = 5e-3
RANGES = ("wide", "fine")
VTUNE_POINTS = [round(0.2 + 0.1 * index, 2) for index in range(9)]
DIVISION = 32
MIN_DIVIDED_PERIODS = 4
# products within this distance of the carrier count as spurs at RFOUT or at the tank
SPUR_SPAN_HZ = 2e9
# the divided output must swing over most of its supply to count as rail to rail
MIN_DIVIDED_SWING = 0.8
# divout's edges are timed between these shares of its supply
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
# the startup bench's output and bias figures read the last nanosecond of its run, its divided ratio the last
# eight, and its settling figures the whole run from power-on
STARTUP_WINDOW_S = 1e-9
STARTUP_RATIO_WINDOW_S = 8e-9
# the carrier is judged over groups of whole core periods, about 1 ns each, so that the jitter of one
# period does not decide when it has settled
SETTLE_GROUP_PERIODS = 12
CARRIER_SETTLE_HZ = 2e6
DIV32_SETTLE_ERROR = 1e-3
# q3's collector contacts: two npn13G2 cells of eight emitters, each emitter with one collector bar of
# 1.65 x 0.16 um, which holds five 0.16 um contacts at the 0.18 um spacing
Q3_COLLECTOR_CONTACTS = 2 * 8 * 5
# the output_load bench's loads, in the order it runs them
LOAD_PHASES = ("phase_0", "phase_90", "phase_180", "phase_270")
# each range has a varactor pair of its own name
PAIRS = RANGES
PUSHING_OFFSET_HZ = 1e6
# supply noise density at that offset for the phase noise that the supply adds
SUPPLY_NOISE_V = 30e-9
# below this the pair barely sees the supply, and its ratio at the offset means nothing
MIN_TRANSFER = 1e-3
# the tuning carriers are read as a 1 ps step gives them, whatever step the deck ran at
TUNING_STEP_S = 1e-12
# the printed time column holds eleven digits, far inside this
STEP_TOLERANCE = 1e-4
# rows at the start and at the end of a linearized file that no time point of the simulator holds
EXTRAPOLATED_ROWS = (1, 2)


class MeasureError(Exception):
    pass


def read_waves(path, min_rows=MIN_ROWS, scale="time"):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0]]
    if scale and names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected {scale!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {' '.join(names)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(f"{path}:{row + 2}: {names[column]} is not finite")
    waves = {name: table[:, index] for index, name in enumerate(names)}

    # a uniform step is what linearize gives; anything else means the deck skipped it
    if scale == "time" and len(rows) > 1:
        step = np.diff(waves["time"])
        if np.any(step <= 0) or np.ptp(step) > 0.01 * np.median(step):
            raise MeasureError(f"{path}: time step is not uniform")
    return waves


def column(waves, name, path):
    if name not in waves:
        raise MeasureError(f"{path}: no column {name!r} (has {' '.join(waves)})")
    return waves[name]


def rising_crossings(time, values):
    level = values.mean()
    hysteresis = 0.1 * np.ptp(values)
    crossings = []
    armed = False
    for index in range(1, len(values)):
        if values[index] < level - hysteresis:
            armed = True
        elif armed and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def core_frequency(time, vdiff):
    if np.ptp(vdiff) < MIN_SWING_V:
        raise MeasureError(f"vdiff swings {np.ptp(vdiff) * 1e3:.3g} mV peak to peak, no oscillation")
    crossings = rising_crossings(time, vdiff)
    periods = len(crossings) - 1
    if periods < MIN_PERIODS:
        raise MeasureError(f"vdiff has {max(periods, 0)} whole periods, at least {MIN_PERIODS} needed")
    return periods / (crossings[-1] - crossings[0]), crossings[0]


def period_window(time, f0, start):
    periods = math.floor((time[-1] - start) * f0 + 1e-9)
    if periods < 1:
        raise MeasureError("window holds no whole core period")
    stop = start + periods / f0

    # the window ends between samples, so its edges are interpolated
    inside = time[(time > start) & (time < stop)]
    return np.concatenate(([start], inside, [stop])), stop


def harmonic_amplitude(time, values, f0, start, harmonic):
    points, stop = period_window(time, f0, start)
    samples = np.interp(points, time, values)
    samples = samples - np.trapezoid(samples, points) / (stop - start)
    phasor = np.trapezoid(samples * np.exp(-2j * np.pi * harmonic * f0 * points), points)
    return float(abs(phasor) * 2 / (stop - start))


def dbm_50ohm(amplitude):
    if amplitude <= 0:
        raise MeasureError("no signal for a power in dBm")
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def dbc(amplitude, carrier):
    if amplitude <= 0 or carrier <= 0:
        raise MeasureError("no signal for a ratio in dBc")
    return 20 * math.log10(amplitude / carrier)


def wave_figures(path, names, last=None, second_harmonic=False):
    waves = read_waves(path)
    if last is not None:
        # only the last stretch of the file, which must hold it whole
        time = waves["time"]
        if time[-1] - time[0] < last * (1 - 1e-6):
            raise MeasureError(f"{path}: {1e9 * (time[-1] - time[0]):.3g} ns of waveform, {1e9 * last:.3g} ns needed")
        kept = time >= time[-1] - last * (1 + 1e-6)
        waves = {name: values[kept] for name, values in waves.items()}
    time = waves["time"]
    f0, start = core_frequency(time, column(waves, "vdiff", path))

    def amplitude(name, harmonic):
        return harmonic_amplitude(time, column(waves, name, path), f0, start, harmonic)

    figures = {"core_ghz": f0 / 1e9, "carrier_ghz": 2 * f0 / 1e9}
    if "vout" in names:
        carrier = amplitude("vout", 2)
        figures["carrier_dbm"] = dbm_50ohm(carrier)
        figures["fund_dbc"] = dbc(amplitude("vout", 1), carrier)
        if second_harmonic:
            # near 48 ghz
            figures["h2_dbc"] = dbc(amplitude("vout", 4), carrier)
    if "vcn" in names:
        figures["cn_carrier_mv"] = 1e3 * amplitude("vcn", 2)
        figures["cn_fund_mv"] = 1e3 * amplitude("vcn", 1)
        figures["cn_fund_dbc"] = dbc(figures["cn_fund_mv"], figures["cn_carrier_mv"])
    if "vcm" in names:
        figures["cm_carrier_mv"] = 1e3 * amplitude("vcm", 2)
    if "vdiff" in names:
        figures["swing_v"] = amplitude("vdiff", 1) / 2
    if "vbufc" in names:
        figures["bufc_swing_v"] = amplitude("vbufc", 2)
    return figures, waves


def vco_figures(directory):
    figures, _ = wave_figures(os.path.join(directory, "wave_wide.txt"), ("vout", "vcn", "vcm", "vdiff"))
    return figures


def window_mean(waves, values):
    # over the whole core periods that the phasors use
    time = waves["time"]
    f0, start = core_frequency(time, waves["vdiff"])
    points, stop = period_window(time, f0, start)
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def matching_columns(waves, prefix, path, known):
    # both ranges must report the same devices, or one missing device would go unchecked
    found = sorted(name for name in waves if name.startswith(prefix))
    if not found:
        raise MeasureError(f"{path}: no {prefix} columns")
    if known is not None and found != known:
        raise MeasureError(f"{path}: {prefix} columns {' '.join(found)} differ from {' '.join(known)}")
    return found


def simulated_rows(waves, path):
    # linearize extrapolates the first row from the first two time points after the start and the
    # last rows past the last one, so a peak read from them can overshoot the waveform
    if len(waves["time"]) <= EXTRAPOLATED_ROWS[0] + EXTRAPOLATED_ROWS[1]:
        raise MeasureError(f"{path}: too few rows for a peak")

    def rows(name):
        return column(waves, name, path)[EXTRAPOLATED_ROWS[0]:-EXTRAPOLATED_ROWS[1]]
    return rows


def output_figures(directory):
    figures = {}
    vce_peaks, core_vce_lows, core_vbc_peaks, buffer_vce_lows = [], [], [], []
    channel_peaks, bulk_peaks = [], []
    devices = gate_channel = gate_bulk = None
    for tag in RANGES:
        path = os.path.join(directory, f"wave_{tag}.txt")
        wave, waves = wave_figures(path, ("vout", "vcn", "vcm", "vdiff", "vbufc"), second_harmonic=True)
        figures[f"{tag}_dbm"] = wave["carrier_dbm"]
        figures[f"{tag}_fund_dbc"] = wave["fund_dbc"]
        figures[f"{tag}_h2_dbc"] = wave["h2_dbc"]
        for name in ("cn_carrier_mv", "cn_fund_mv", "cn_fund_dbc", "cm_carrier_mv", "swing_v", "bufc_swing_v"):
            figures[f"{tag}_{name}"] = wave[name]
        figures[f"{tag}_ghz"] = wave["carrier_ghz"]

        # buffer current from the load inductor, and its gain from cn to the collector
        current = window_mean(waves, column(waves, "ibuf", path))
        if current <= 0:
            raise MeasureError(f"{path}: buffer current {1e3 * current:.3g} mA does not flow into the collector")
        figures[f"{tag}_buffer_ma"] = 1e3 * current
        figures[f"{tag}_buffer_gain"] = wave["bufc_swing_v"] / (1e-3 * wave["cn_carrier_mv"])

        devices = matching_columns(waves, "vce_", path, devices)
        gate_channel = matching_columns(waves, "gc_", path, gate_channel)
        gate_bulk = matching_columns(waves, "gb_", path, gate_bulk)
        simulated = simulated_rows(waves, path)
        vce_peaks += [simulated(name).max() for name in devices]
        core_vce_lows += [simulated(name).min() for name in ("vce_q1", "vce_q2")]
        core_vbc_peaks += [simulated(name).max() for name in ("vbc_q1", "vbc_q2")]
        buffer_vce_lows.append(simulated("vce_q3").min())
        channel_peaks += [np.abs(simulated(name)).max() for name in gate_channel]
        bulk_peaks += [np.abs(simulated(name)).max() for name in gate_bulk]

    figures["h2_dbc"] = max(figures[f"{tag}_h2_dbc"] for tag in RANGES)
    figures["buffer_contact_ma"] = max(figures[f"{tag}_buffer_ma"] for tag in RANGES) / Q3_COLLECTOR_CONTACTS
    figures["vce_peak_v"] = float(max(vce_peaks))
    figures["core_vce_min_v"] = float(min(core_vce_lows))
    figures["core_vbc_max_v"] = float(max(core_vbc_peaks))
    figures["buffer_vce_min_v"] = float(min(buffer_vce_lows))
    figures["oxide_channel_peak_v"] = float(max(channel_peaks))
    figures["oxide_bulk_peak_v"] = float(max(bulk_peaks))
    figures["oxide_peak_v"] = max(figures["oxide_channel_peak_v"], figures["oxide_bulk_peak_v"])
    return figures


def load_figures(directory):
    figures = {}
    devices = None
    for tag in LOAD_PHASES + ("open",):
        path = os.path.join(directory, f"load_{tag}.txt")
        wave, waves = wave_figures(path, ("vdiff",))
        devices = matching_columns(waves, "vce_", path, devices)
        simulated = simulated_rows(waves, path)
        figures[f"{tag}_ghz"] = wave["carrier_ghz"]
        figures[f"{tag}_vce_peak_v"] = float(max(simulated(name).max() for name in devices))
    carriers = [figures[f"{tag}_ghz"] for tag in LOAD_PHASES]
    figures["vswr_vce_peak_v"] = max(figures[f"{tag}_vce_peak_v"] for tag in LOAD_PHASES)
    figures["pulling_mhz"] = 1e3 * (max(carriers) - min(carriers))
    return figures


def point_label(vtune):
    return f"{vtune:.2f}".replace(".", "p")


def tuning_range(vtune, carrier_ghz):
    low, high = min(carrier_ghz), max(carrier_ghz)
    gains = [1e3 * abs(carrier_ghz[index + 1] - carrier_ghz[index]) / (vtune[index + 1] - vtune[index])
             for index in range(len(vtune) - 1)]
    return low, high, max(gains)


def uniform_step(waves, path):
    time = column(waves, "time", path)
    if len(time) < 2:
        raise MeasureError(f"{path}: one time point, no step")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.ptp(np.diff(time)) > STEP_TOLERANCE * step:
        raise MeasureError(f"{path}: time step is not uniform, so the trapezoidal rule's error is not known")
    return float(step)


def frequency_at_step(frequency, step, wanted=TUNING_STEP_S):
    # the trapezoidal rule turns a tank at f into one at atan(pi f h) / (pi h) at a fixed step h, so a
    # frequency read at one step is taken back to f and on to the wanted step
    if frequency * step >= 0.25:
        raise MeasureError(f"{1e12 * step:.3g} ps is too coarse a step for {frequency / 1e9:.4g} GHz")
    tank = math.tan(math.pi * frequency * step) / (math.pi * step)
    return math.atan(math.pi * tank * wanted) / (math.pi * wanted)


def tuning_figures(directory):
    figures = {}
    points = {}
    gains = {}
    for tag in RANGES:
        carrier_ghz = []
        for vtune in VTUNE_POINTS:
            path = os.path.join(directory, f"wave_{tag}_{point_label(vtune)}.txt")
            waves = read_waves(path)
            f0, _ = core_frequency(waves["time"], column(waves, "vdiff", path))
            carrier_ghz.append(2 * frequency_at_step(f0, uniform_step(waves, path)) / 1e9)
            points[f"{tag}_ghz_{point_label(vtune)}"] = carrier_ghz[-1]

        low, high, gains[tag] = tuning_range(VTUNE_POINTS, carrier_ghz)
        figures[f"{tag}_low_ghz"] = low
        figures[f"{tag}_high_ghz"] = high
        if tag == "wide":
            figures["wide_range_pct"] = 100 * (high - low) / ((high + low) / 2)
        else:
            figures["fine_range_mhz"] = 1e3 * (high - low)

    figures["wide_gain_mhz_per_v"] = gains["wide"]
    figures["fine_gain_mhz_per_v"] = gains["fine"]
    if gains["wide"] <= 0:
        raise MeasureError("wide range does not tune, so no gain ratio")
    figures["gain_ratio"] = gains["fine"] / gains["wide"]
    figures.update(points)
    return figures


def period_mean(time, values, start, period):
    inside = time[(time > start) & (time < start + period)]
    points = np.concatenate(([start], inside, [start + period]))
    return float(np.trapezoid(np.interp(points, time, values), points) / period)


def bias_error(waves, wave_path, dc_path):
    dc = read_waves(dc_path, min_rows=1, scale=None)
    wave_biases = sorted(name for name in waves if name.startswith("b_"))
    dc_biases = sorted(name for name in dc if name.startswith("b_"))
    if not wave_biases:
        raise MeasureError(f"{wave_path}: no b_ columns")
    if wave_biases != dc_biases:
        raise MeasureError(f"{wave_path} has biases {' '.join(wave_biases)}, "
                           f"{dc_path} has {' '.join(dc_biases) or 'none'}")
    # bias nodes carry some of the core swing, so each is read as its mean over the first core period
    time = waves["time"]
    f0, start = core_frequency(time, column(waves, "vdiff", wave_path))
    errors = {name: period_mean(time, waves[name], start, 1 / f0) - float(dc[name][-1]) for name in wave_biases}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return worst, errors[worst]


class Unsettled(Exception):
    pass


def from_power_on(waves, path):
    start = waves["time"][0]
    if abs(start) > 1e-15:
        raise MeasureError(f"{path}: starts at {1e9 * start:.4g} ns, the settling figures need the run from power-on")
    return waves


def last_stretch(waves, length, path):
    time = waves["time"]
    if time[-1] - time[0] < length * (1 - 1e-6):
        raise MeasureError(f"{path}: {1e9 * (time[-1] - time[0]):.3g} ns of waveform, {1e9 * length:.3g} ns needed")
    kept = time >= time[-1] - length * (1 + 1e-6)
    return {name: values[kept] for name, values in waves.items()}


def settled_after(edges, good, what):
    # the edge after which every window is good; a run good in its last window alone has not settled
    if len(good) < 2:
        raise MeasureError(f"{what} has {len(good)} windows, at least 2 needed to settle")
    bad = np.flatnonzero(~np.asarray(good))
    if len(bad) and bad[-1] == len(good) - 1:
        raise Unsettled(f"{what} never settles: its last window, from {1e9 * edges[-2]:.4g} ns, is off")
    if len(bad) and bad[-1] == len(good) - 2:
        raise Unsettled(f"{what} settles only in its last window, from {1e9 * edges[-2]:.4g} ns")
    return float(edges[bad[-1] + 1] if len(bad) else edges[0])


def carrier_settle(time, vdiff):
    if np.ptp(vdiff) < MIN_SWING_V:
        raise MeasureError(f"vdiff swings {np.ptp(vdiff) * 1e3:.3g} mV peak to peak, no oscillation")
    crossings = rising_crossings(time, vdiff)
    groups = (len(crossings) - 1) // SETTLE_GROUP_PERIODS

    # the groups end at the run's last core edge, so that the last of them is the final carrier
    edges = crossings[len(crossings) - 1 - groups * SETTLE_GROUP_PERIODS::SETTLE_GROUP_PERIODS]
    carrier = 2 * SETTLE_GROUP_PERIODS / np.diff(edges)
    return settled_after(edges, np.abs(carrier - carrier[-1]) <= CARRIER_SETTLE_HZ, "the carrier")


def holds_division(time, carrier, first, last):
    # each period is counted on its own stretch of RFOUT, because the carrier grows by orders of magnitude
    # after power-on and edges counted at the level of the settled carrier would be missed
    margin = 4 * (last - first) / DIVISION
    kept = (time >= first - margin) & (time <= last + margin)
    try:
        count = periods_between(time[kept], carrier[kept], first, last)
    except MeasureError:
        return False
    return abs(count / DIVISION - 1) <= DIV32_SETTLE_ERROR


def divided_edges(time, carrier, divided, supply):
    # rising edges of a rail-to-rail divided output inside the carrier's own rising edges: an edge
    # before its first or after its last ends a period whose carrier periods cannot be counted
    if np.ptp(divided) < MIN_DIVIDED_SWING * supply:
        raise MeasureError(f"the divided output swings {np.ptp(divided):.3g} V on a {supply:.3g} V supply, "
                           f"not rail to rail")
    edges = rising_crossings(time, divided)
    crossings = rising_crossings(time, carrier)
    if len(crossings) >= 2:
        edges = edges[(edges >= crossings[0]) & (edges <= crossings[-1])]
    return edges


def div32_settle(time, carrier, divided, supply):
    edges = divided_edges(time, carrier, divided, supply)
    good = [holds_division(time, carrier, first, last) for first, last in zip(edges[:-1], edges[1:])]
    return settled_after(edges, good, "DIV32")


def startup_figures(directory, supply):
    figures = {}
    unsettled = []
    for tag in RANGES:
        wave_path = os.path.join(directory, f"wave_{tag}.txt")
        wave, waves = wave_figures(wave_path, ("vout",), last=STARTUP_WINDOW_S)
        worst, error = bias_error(waves, wave_path, os.path.join(directory, f"dc_{tag}.txt"))
        figures[f"{tag}_dbm"] = wave["carrier_dbm"]
        figures[f"{tag}_ghz"] = wave["carrier_ghz"]
        figures[f"{tag}_bias_error_mv"] = 1e3 * abs(error)
        if abs(error) > BIAS_LIMIT_V:
            unsettled.append(f"{tag} {worst} is {1e3 * error:+.2f} mV from its operating point "
                             f"when the window opens (limit {1e3 * BIAS_LIMIT_V:g} mV)")

        divided_path = os.path.join(directory, f"divided_{tag}.txt")
        divided = from_power_on(read_waves(divided_path), divided_path)
        carrier = column(divided, "vout", divided_path)
        div32 = column(divided, "div32", divided_path)
        window = last_stretch(divided, STARTUP_RATIO_WINDOW_S, divided_path)
        edges, carrier_periods = divided_window(window["time"], window["vout"], window["div32"], supply)
        figures[f"{tag}_div32_error_pct"] = 100 * abs(carrier_periods / (len(edges) - 1) / DIVISION - 1)

        # settling times from the start of the supply ramp, t = 0
        whole = from_power_on(read_waves(wave_path), wave_path)
        try:
            figures[f"{tag}_carrier_settle_ns"] = 1e9 * carrier_settle(whole["time"], column(whole, "vdiff", wave_path))
        except Unsettled as failure:
            unsettled.append(f"{tag} {failure}")
        try:
            figures[f"{tag}_div32_settle_ns"] = 1e9 * div32_settle(divided["time"], carrier, div32, supply)
        except Unsettled as failure:
            unsettled.append(f"{tag} {failure}")

    for name in ("carrier_settle_ns", "div32_settle_ns"):
        if all(f"{tag}_{name}" in figures for tag in RANGES):
            figures[name] = max(figures[f"{tag}_{name}"] for tag in RANGES)
    return figures, unsettled


def leeson_figures(directory, ldiff, quality, kelvin, offset=1e6):
    wave, _ = wave_figures(os.path.join(directory, "wave_wide.txt"), ("vdiff",))
    noise_path = os.path.join(directory, "noise.txt")
    noise = read_waves(noise_path, min_rows=1, scale="frequency")
    total = column(noise, "total_v", noise_path)[-1]
    tank = column(noise, "tank_v", noise_path)[-1]
    if tank <= 0 or total < tank:
        raise MeasureError(f"{noise_path}: total noise {total:.3g} against tank noise {tank:.3g}")
    if ldiff <= 0 or quality <= 0 or kelvin <= 0:
        raise MeasureError("tank inductance, quality and temperature must be positive")

    f0 = wave["core_ghz"] * 1e9
    parallel_loss = quality * 2 * math.pi * f0 * ldiff
    signal_power = (2 * wave["swing_v"]) ** 2 / (2 * parallel_loss)
    factor = (total / tank) ** 2
    boltzmann = 1.380649e-23
    spread = 1 + (f0 / (2 * quality * offset)) ** 2
    core = 10 * math.log10(2 * factor * boltzmann * kelvin / signal_power * spread)
    return {
        "noise_factor": factor,
        "tank_power_dbm": 10 * math.log10(signal_power / 1e-3),
        "core_pn_1mhz_dbc": core,
        "pn_1mhz_dbc": core + 20 * math.log10(2),
    }


def project_tank(root=ROOT, deck=None):
    # the tank's whole differential inductance and its inductor's rated Q, from the netlists that the benches
    # simulate, with the parameters that the run's deck sets last
    if root not in sys.path:
        sys.path.insert(0, root)
    from model import netlist, tank

    try:
        given = netlist.top_params(open(deck).read()) if deck else {}
        reading = tank.read(open(os.path.join(root, "spice", "inductors.spice")).read(),
                            open(os.path.join(root, "spice", "stork.spice")).read(), given)
    except (OSError, netlist.NetlistError) as error:
        raise MeasureError(f"the tank cannot be read: {error}") from None
    return reading.total_inductance, reading.q


def falling_crossings(time, values, level):
    crossings = []
    for index in range(1, len(values)):
        if values[index - 1] >= level > values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return np.array(crossings)


def duty_cycle(time, divided, edges):
    level = (divided.max() + divided.min()) / 2
    falls = falling_crossings(time, divided, level)
    highs = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the divided period from {first * 1e9:.4g} ns")
        highs.append((inside[0] - first) / (second - first))
    return 100 * float(np.mean(highs))


def periods_between(time, values, first, last):
    # carrier periods from first to last, the ends interpolated between its rising edges
    crossings = rising_crossings(time, values)
    if len(crossings) < 2 or crossings[0] > first or crossings[-1] < last:
        raise MeasureError("the carrier's edges do not span the divided window")
    counts = np.arange(len(crossings), dtype=float)
    return float(np.interp(last, crossings, counts) - np.interp(first, crossings, counts))


def line_amplitude(time, values, first, last, frequency, samples_per_period=16):
    # hann-weighted phasor at one frequency over the divided window
    count = int(round((last - first) * frequency * samples_per_period)) + 1
    points = np.linspace(first, last, count)
    samples = np.interp(points, time, values)
    samples = samples - samples.mean()
    window = np.hanning(count)
    return float(2 * abs(np.sum(samples * window * np.exp(-2j * np.pi * frequency * points))) / window.sum())


def largest_product(time, values, first, last, centre, divided_hz):
    # the divider's products lie at whole multiples of the divided frequency from centre
    carrier = line_amplitude(time, values, first, last, centre)
    if carrier <= 0:
        raise MeasureError("no carrier at the centre of the spur span")
    count = int(SPUR_SPAN_HZ // divided_hz)
    if count < 1:
        raise MeasureError(f"no divider product within {SPUR_SPAN_HZ / 1e9:g} GHz at {divided_hz / 1e9:.3g} GHz steps")
    offsets = [sign * index * divided_hz for index in range(1, count + 1) for sign in (-1, 1)]
    products = [line_amplitude(time, values, first, last, centre + offset) for offset in offsets]
    index = int(np.argmax(products))
    return dbc(max(products[index], 1e-12 * carrier), carrier), offsets[index]


def divided_window(time, carrier, divided, supply):
    # whole periods of the divided output inside the carrier's own edges, and the carrier's periods
    # over them, so that both are counted over one window
    edges = divided_edges(time, carrier, divided, supply)
    if len(edges) - 1 < MIN_DIVIDED_PERIODS:
        raise MeasureError(f"the divided output has {max(len(edges) - 1, 0)} whole periods in the window, "
                           f"at least {MIN_DIVIDED_PERIODS} needed")
    return edges, periods_between(time, carrier, edges[0], edges[-1])


def edge_times(time, values, first, last, supply):
    # 10 to 90 % rise and fall times of the edges between first and last
    low, high = EDGE_LOW * supply, EDGE_HIGH * supply
    rises, falls = [], []
    ups_low = falling_crossings(time, -values, -low)
    ups_high = falling_crossings(time, -values, -high)
    for start in ups_low[(ups_low >= first) & (ups_low < last)]:
        ends = ups_high[ups_high > start]
        if len(ends) and not np.any((ups_low > start) & (ups_low < ends[0])):
            rises.append(ends[0] - start)
    downs_high = falling_crossings(time, values, high)
    downs_low = falling_crossings(time, values, low)
    for start in downs_high[(downs_high >= first) & (downs_high < last)]:
        ends = downs_low[downs_low > start]
        if len(ends) and not np.any((downs_high > start) & (downs_high < ends[0])):
            falls.append(ends[0] - start)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges cross {EDGE_LOW:.0%} and "
                           f"{EDGE_HIGH:.0%} of the supply in the divided window")
    return max(rises), max(falls)


def divided_figures(waves, path, name, supply):
    # the divided output's edges in one window of whole periods, its ratio to the carrier at RFOUT,
    # its frequency and its duty cycle
    time = waves["time"]
    divided = column(waves, name, path)
    edges, carrier_periods = divided_window(time, column(waves, "vout", path), divided, supply)
    periods = len(edges) - 1
    return edges, {
        "ratio": carrier_periods / periods,
        "ghz": periods / (edges[-1] - edges[0]) / 1e9,
        "periods": periods,
        "duty_pct": duty_cycle(time, divided, edges),
    }


def divout_figures(directory, supply):
    path = os.path.join(directory, "wave_divout.txt")
    waves = read_waves(path)
    edges, divided = divided_figures(waves, path, "divout", supply)
    rise, fall = edge_times(waves["time"], waves["divout"], edges[0], edges[-1], supply)
    figures = {f"divout_{name}": value for name, value in divided.items()}
    figures["divout_rise_ps"] = rise * 1e12
    figures["divout_fall_ps"] = fall * 1e12
    return figures


def divider_figures(directory, supply):
    figures = {}
    for tag in RANGES:
        path = os.path.join(directory, f"wave_{tag}.txt")
        waves = read_waves(path)
        time = waves["time"]
        carrier = column(waves, "vout", path)
        edges, divided = divided_figures(waves, path, "div32", supply)
        first, last = edges[0], edges[-1]
        divided_hz = divided["ghz"] * 1e9
        carrier_hz = divided["ratio"] * divided_hz
        figures[f"{tag}_ratio"] = divided["ratio"]
        figures[f"{tag}_div32_ghz"] = divided["ghz"]
        figures[f"{tag}_div32_periods"] = divided["periods"]
        figures[f"{tag}_duty_pct"] = divided["duty_pct"]

        figures[f"{tag}_spur_dbc"], offset = largest_product(time, carrier, first, last, carrier_hz, divided_hz)
        figures[f"{tag}_spur_offset_mhz"] = offset / 1e6
        figures[f"{tag}_tank_cm_product_db"], _ = largest_product(time, column(waves, "vcm", path), first, last,
                                                                  carrier_hz, divided_hz)
        figures[f"{tag}_tank_product_db"], _ = largest_product(time, column(waves, "vdiff", path), first, last,
                                                               carrier_hz / 2, divided_hz)

    for name in ("spur_dbc", "tank_cm_product_db", "tank_product_db"):
        figures[name] = max(figures[f"{tag}_{name}"] for tag in RANGES)
    figures["duty_low_pct"] = min(figures[f"{tag}_duty_pct"] for tag in RANGES)
    figures["duty_high_pct"] = max(figures[f"{tag}_duty_pct"] for tag in RANGES)
    figures.update(divout_figures(directory, supply))
    return figures


def supply_pushing(directory, tag):
    # carrier at the low and the high supply, each file holding the supply source beside the tank
    carriers, supplies = {}, {}
    for level in ("low", "high"):
        path = os.path.join(directory, f"wave_{tag}_{level}.txt")
        wave, waves = wave_figures(path, ("vdiff",))
        carriers[level] = wave["carrier_ghz"]
        supplies[level] = float(np.mean(column(waves, "supply", path)))
    step = supplies["high"] - supplies["low"]
    if step <= 0:
        raise MeasureError(f"wave_{tag}_high.txt has a supply of {supplies['high']:.4g} V, "
                           f"not above the {supplies['low']:.4g} V of wave_{tag}_low.txt")
    return 1e3 * (carriers["high"] - carriers["low"]) / step, carriers


def pair_transfers(path):
    # gate-to-channel transfer of each pair at DC, read at 1 Hz, and at the pushing offset
    waves = read_waves(path, min_rows=2, scale="frequency")
    frequency = waves["frequency"]
    transfers = {}
    for pair in PAIRS:
        values = column(waves, f"{pair}_re", path) + 1j * column(waves, f"{pair}_im", path)
        for label, point in (("dc", 1.0), ("1mhz", PUSHING_OFFSET_HZ)):
            rows = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
            if len(rows) != 1:
                raise MeasureError(f"{path}: {len(rows)} points at {point:g} Hz, one needed")
            transfers[f"{pair}_{label}"] = complex(values[rows[0]])
    return transfers


def pushing_figures(directory):
    figures, carriers, transfers = {}, {}, {}
    for tag in RANGES:
        figures[f"{tag}_pushing_mhz_per_v"], carriers[tag] = supply_pushing(directory, tag)
    for tag in RANGES:
        transfers[tag] = pair_transfers(os.path.join(directory, f"transfer_{tag}.txt"))
        for pair in PAIRS:
            figures[f"transfer_{tag}_{pair}_dc"] = transfers[tag][f"{pair}_dc"].real
            figures[f"transfer_{tag}_{pair}_1mhz"] = abs(transfers[tag][f"{pair}_1mhz"])

    # this is an estimate from a static sweep and a small-signal transfer. The static pushing is
    # scaled by how the range's own pair sees the supply at the offset, and the supply noise there
    # is taken to modulate the carrier as narrow-band fm.
    for tag in RANGES:
        dc = abs(transfers[tag][f"{tag}_dc"])
        if dc < MIN_TRANSFER:
            raise MeasureError(f"transfer_{tag}.txt: the {tag} pair's DC transfer is {dc:.3g}, "
                               f"too small to scale the static pushing")
        pushing = figures[f"{tag}_pushing_mhz_per_v"] * abs(transfers[tag][f"{tag}_1mhz"]) / dc
        if pushing == 0:
            raise MeasureError(f"the {tag} range does not push, so no phase noise from the supply")
        figures[f"{tag}_pushing_1mhz_mhz_per_v"] = pushing
        figures[f"{tag}_supply_pn_dbc"] = 20 * math.log10(
            abs(pushing) * 1e6 * SUPPLY_NOISE_V / (math.sqrt(2) * PUSHING_OFFSET_HZ))
    for tag in RANGES:
        figures[f"{tag}_low_supply_ghz"] = carriers[tag]["low"]
        figures[f"{tag}_high_supply_ghz"] = carriers[tag]["high"]
    return figures


BENCHES = {
    "vco": vco_figures,
    "output": output_figures,
    "output_load": load_figures,
    "tuning": tuning_figures,
    "startup": startup_figures,
    "noise": leeson_figures,
    "divider": divider_figures,
    "pushing": pushing_figures,
}


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the STORK VCO waveforms of one bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the waveforms (default: $SIGNOFF_DIR)")
    parser.add_argument("--ldiff", type=float, help="noise: differential tank inductance in H")
    parser.add_argument("--q", type=float, help="noise: tank quality factor")
    parser.add_argument("--tank", action="store_true",
                        help="noise: take the inductance and Q from spice/inductors.spice and spice/stork.spice")
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"),
                        help="divider: supply of the divided output in V (default: $SIGNOFF_VDDD)")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                        help="noise: temperature in C (default: $SIGNOFF_TEMP)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("measure.py: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    typed = [value is not None for value in (arguments.ldiff, arguments.q)]
    tank_given = not any(typed) if arguments.tank else all(typed)
    if arguments.bench == "noise" and (arguments.temp is None or not tank_given):
        print("measure.py noise: a temperature and either --tank or both --ldiff and --q are needed", file=sys.stderr)
        return 2

    try:
        if arguments.bench == "noise":
            if arguments.tank:
                arguments.ldiff, arguments.q = project_tank(deck=os.path.join(arguments.dir, "run.sp"))
            result = leeson_figures(arguments.dir, arguments.ldiff, arguments.q,
                                    float(arguments.temp) + 273.15)
        elif arguments.bench in ("divider", "startup"):
            if arguments.supply is None:
                raise MeasureError("the supply of the divided output is not given (--supply)")
            result = BENCHES[arguments.bench](arguments.dir, float(arguments.supply))
        else:
            result = BENCHES[arguments.bench](arguments.dir)
        figures, failures = result if isinstance(result, tuple) else (result, [])
        print_figures(figures)
    except MeasureError as error:
        print(f"measure.py {arguments.bench}: {error}", file=sys.stderr)
        return 2

    for failure in failures:
        print(f"measure.py {arguments.bench}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
