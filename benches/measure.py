import math
import os
import pathlib
import re
import sys

import numpy as np

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


# FILES WRITTEN BY THE DECKS

class Table(dict):
    """The vectors of one wrdata file by lower-case name, the scale (time or frequency) among them."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __getitem__(self, name):
        try:
            return super().__getitem__(name.lower())
        except KeyError:
            raise MeasurementError(f"{self.path} holds no vector {name}") from None


def read_table(path):
    """A file written by wrdata with wr_singlescale and wr_vecnames. A complex vector fills two columns
    under one name (real, then imaginary part) and is read back as one complex vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) < 2:
        raise MeasurementError(f"{path} holds no vectors")
    names = [name.lower() for name in lines[0]]
    if any(len(row) != len(names) for row in lines[1:]):
        raise MeasurementError(f"{path} has rows of another width than its header")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a word that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasurementError(f"the scale of {path} does not rise")

    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasurementError(f"{path} holds {name} twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, columns)


def read_values(path):
    """A file of 'name = value' lines, as ngspice's print writes it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = NAME_VALUE.match(line)
        if not match:
            raise MeasurementError(f"{path} holds a line that is not 'name = value': {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path} gives {match[1]} as {match[2]}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} gives {match[1]} as {match[2]}")
        found[match[1].lower()] = value
    return found


def need(values, name, path):
    if name not in values:
        raise MeasurementError(f"{path} gives no {name}")
    return values[name]


# WAVEFORMS
# These follow ngspice's meas: linear interpolation between samples, and windows that take the
# samples inside them.

def value_at(x, y, at):
    """y at x = at, interpolated between the samples on either side."""
    if not x[0] <= at <= x[-1]:
        raise MeasurementError(f"{at:g} lies outside the run, {x[0]:g} to {x[-1]:g}")
    after = max(int(np.searchsorted(x, at, side="left")), 1)
    if x[after] == x[after - 1]:
        return y[after]
    return y[after - 1] + (at - x[after - 1]) * (y[after] - y[after - 1]) / (x[after] - x[after - 1])


def crossing(x, y, level, start, edge):
    """The first x at or after start where y rises (edge 'rise') or falls ('fall') through level,
    interpolated. None when it never does."""
    inside = x >= start
    x, y = x[inside], y[inside]
    if edge == "rise":
        passes = (y[:-1] < level) & (y[1:] >= level)
    elif edge == "fall":
        passes = (y[:-1] > level) & (y[1:] <= level)
    else:
        raise ValueError(edge)
    hits = np.flatnonzero(passes)
    if hits.size == 0:
        return None
    k = hits[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def need_crossing(x, y, level, start, edge, what):
    found = crossing(x, y, level, start, edge)
    if found is None:
        raise MeasurementError(f"{what} never {edge}s through {level:g} after {start:g}")
    return found


def window(x, y, start, stop):
    inside = (x >= start) & (x <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g}")
    return x[inside], y[inside]


def average(x, y, start, stop):
    """Mean of y over the samples from start to stop, by the trapezoid rule."""
    xs, ys = window(x, y, start, stop)
    return float(np.sum((ys[1:] + ys[:-1]) / 2 * np.diff(xs)) / (xs[-1] - xs[0]))


def maximum(x, y, start, stop):
    return float(np.max(window(x, y, start, stop)[1]))


# COLUMN ROW

LSB_TIME = 0.5e-9  # ramp time of one LSB
COUNT_STEP = 8e-9  # one counter step, half a CNT_CLK period
EDGE_GUARD = 50e-12  # a stop on a counter edge belongs to that edge's step
TAPS = 16
BITS = 11
RESET_START = 624e-9  # count start edges after the row start
SIGNAL_START = 1680e-9
RESET_READ = 1664e-9  # read edges, each followed by a tdc_rst pulse
SIGNAL_READ = 2720e-9  # the row's last edge, where the next row's auto-zero starts
OUTPUT_READ = 2728e-9  # dout and the flags half a period after the signal read
CLEARED = 1674e-9  # start low and the chain clear ahead of the signal count start


def column(row, settings):
    """Figures of one CDS row of the column testbench, as (name, value) in print order. The settings
    give the row start t0, each ramp's auto-zero crossing and the signal conversion's dip after it."""
    t0, level = settings["t0"], settings["level"]
    half_logic, half_analog = settings["vddl"] / 2, settings["vdd"] / 2
    time = row["time"]
    start_rst, start_sig = t0 + RESET_START, t0 + SIGNAL_START
    cross_rst, cross_sig = t0 + settings["tcross_rst"], t0 + settings["tcross_sig"]
    read_rst, row_end = t0 + RESET_READ, t0 + SIGNAL_READ
    figures = []

    def high(node, at):
        return int(value_at(time, row[f"v({node})"], at) > half_logic)

    def rise(values, threshold, start, end):
        found = crossing(time, values, threshold, start, "rise")
        return None if found is None or found > end else found

    # OUTPUT CODE
    read = t0 + OUTPUT_READ
    code = sum(high(f"d{bit}", read) << bit for bit in range(BITS))
    figures += [("code_error_lsb", abs(code - level)), ("code_lsb", code)]
    figures += [(name, high(node, read)) for name, node in (("valid", "valid"), ("flag", "flag"), ("over_range", "over_range"))]

    # POWER OF THE ANALOG SUPPLIES
    # Supply currents flow into the sources' positive nodes, so a drawn current is negative.
    high_side = -average(time, row["i(vdda)"], t0, row_end) * settings["vdd"]
    low_side = -average(time, row["i(vddl)"], t0, row_end) * settings["vddl"]
    figures.append(("analog_power_uw", (high_side + low_side) * 1e6))
    figures.append(("power_vdda_uw", high_side * 1e6))
    figures.append(("power_vddl_uw", low_side * 1e6))

    # OUTPUT STAGE CURRENT
    # Every path of the comparator's output stage and buffer draws through one of these four PMOS from vdda.
    stage = sum(np.abs(row[f"@n.xcol.xcomparator.{device}.nsg13_hv_pmos[ids]"])
                for device in ("xout_pup", "xout_pref", "xinv1_p", "xinv2_p"))
    figures.append(("output_stage_current_ua", average(time, stage, t0, row_end) * 1e6))
    figures.append(("output_stage_peak_ua", maximum(time, stage, t0, row_end) * 1e6))

    # TRIP DELAYS
    # Each trip delay runs from the ramp's auto-zero crossing, plus the level on signal. Above the
    # input range the signal ramp returns before out rises, so that row has no signal flip and reads
    # as the logic reports it. A reset conversion without a flip leaves no row readable.
    dip_sig = t0 + settings["tdip_sig"]
    flip_rst = rise(row["v(out)"], half_analog, start_rst, dip_sig)
    if flip_rst is None:
        raise MeasurementError(f"out in the reset conversion never rises through {half_analog:g} before {dip_sig:g}")
    flip_sig = rise(row["v(out)"], half_analog, dip_sig, row_end)
    trip_sig = cross_sig + level * LSB_TIME
    figures.append(("signal_flip", int(flip_sig is not None)))
    figures.append(("trip_delay_rst_ns", (flip_rst - cross_rst) * 1e9))
    if flip_sig is not None:
        figures.append(("trip_delay_sig_ns", (flip_sig - trip_sig) * 1e9))
        figures.append(("flip_ps", (flip_sig - flip_rst - (cross_sig - cross_rst) - level * LSB_TIME) * 1e12))

    # CODES FROM THE LATCHES
    # Each conversion's code is its stopping edge less the taps that the edge had passed. A stop up to
    # EDGE_GUARD after a conversion's read edge is still taken by that edge.
    stops = row["v(qa)"] + row["v(qb)"]
    stop_rst = rise(stops, half_logic, start_rst, read_rst + EDGE_GUARD)
    if stop_rst is None:
        raise MeasurementError(f"qa + qb in the reset conversion never rise through {half_logic:g} before {read_rst:g}")
    stop_sig = rise(stops, half_logic, start_sig, row_end + EDGE_GUARD)
    figures.append(("signal_stop", int(stop_sig is not None)))
    codes = []
    for name, start, stop, frozen in (("rst", start_rst, stop_rst, read_rst - 2e-9), ("sig", start_sig, stop_sig, row_end - 2e-9)):
        if stop is None:
            continue
        edge = COUNT_STEP * math.floor((stop - start - EDGE_GUARD) / COUNT_STEP)
        taps = sum(high(f"q{tap}", frozen) for tap in range(1, TAPS + 1))
        codes.append((name, edge, edge / LSB_TIME - taps))
    figures += [(f"d_{name}", code) for name, _, code in codes]
    figures += [(f"stop_edge_{name}_ns", edge * 1e9) for name, edge, _ in codes]

    # CLEARING BEFORE THE SIGNAL CONVERSION
    cleared = t0 + CLEARED
    figures.append(("start_low_1674", 1 - high("start", cleared)))
    figures.append(("tap16_low_1674", 1 - high("xcol.tap16", cleared)))
    return figures


def column_run(folder):
    folder = pathlib.Path(folder)
    path = folder / "column_settings.txt"
    values = read_values(path)
    settings = {name: need(values, name, path) for name in ("t0", "level", "vdd", "vddl", "tcross_rst", "tcross_sig",
                                                                "tdip_sig")}
    return column(read_table(folder / "column_row.txt"), settings)


# AUTO-ZERO RESIDUE AND HYSTERESIS

SWEEPS_US = (40, 20)
GAIN_RANGE = (0.3, 0.6)  # ramp to inn through the sampler's capacitive divider


def residue(row, settled, t0):
    """Ramp-to-inn gain and the auto-zero residue at the ADC input against a 6 us auto-zero, in uV."""
    time = row["time"]
    dip = [t0 + 607e-9, t0 + 620e-9]
    gain = ((value_at(time, row["v(inn)"], dip[1]) - value_at(time, row["v(inn)"], dip[0]))
            / (value_at(time, row["v(ramp)"], dip[1]) - value_at(time, row["v(ramp)"], dip[0])))
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise MeasurementError(f"the ramp reaches inn with a gain of {gain:.4g}, outside {GAIN_RANGE}")

    def held(table, at):
        return value_at(table["time"], table["v(inn)"], at) - value_at(table["time"], table["v(inp)"], at)

    error = held(row, t0 + 599.9e-9) - held(settled, t0 + 5999.9e-9)
    return gain, abs(error) / gain * 1e6


def hysteresis_width(sweep, vdd, start):
    """Ramp level at the rising edge of out less that at the falling edge, or None when out does not
    rise and then fall during the sweep."""
    time = sweep["time"]
    up = crossing(time, sweep["v(out)"], vdd / 2, start, "rise")
    down = crossing(time, sweep["v(out)"], vdd / 2, start, "fall")
    if up is None or down is None or not start < up < down:
        return None
    return value_at(time, sweep["v(ramp)"], up) - value_at(time, sweep["v(ramp)"], down)


def hysteresis(widths):
    """Width at an endless sweep time from two widths {sweep time: width}. The delay term grows with
    the sweep rate, so width times sweep time is linear in the sweep time with the hysteresis as slope."""
    (first, width_first), (second, width_second) = widths.items()
    return (first * width_first - second * width_second) / (first - second)


def autozero(row, settled, sweeps, settings):
    vdd, t0 = settings["vdd"], settings["t0"]
    time = row["time"]
    figures = [("flipped_at_start", int(value_at(time, row["v(out)"], t0 - 1e-9) > vdd / 2)),
               ("out_low_640", int(value_at(time, row["v(out)"], t0 + 640e-9) < vdd / 2))]
    gain, error = residue(row, settled, t0)
    figures += [("ramp_to_inn_gain", gain), ("settle_error_uv", error)]

    # A comparator that does not flip in a sweep leaves the hysteresis unmeasured, and no width is printed.
    widths = {duration: hysteresis_width(sweep, vdd, t0 + 660e-9) for duration, sweep in sweeps.items()}
    if all(width is not None and width > 0 for width in widths.values()):
        figures.append(("hysteresis_width_40us_uv", widths[40] * 1e6))
        figures.append(("hysteresis_uv", hysteresis(widths) * 1e6))
    else:
        figures.append(("hysteresis_found", 0))
    return figures


def autozero_run(folder):
    folder = pathlib.Path(folder)
    path = folder / "autozero_settings.txt"
    values = read_values(path)
    settings = {name: need(values, name, path) for name in ("vdd", "t0")}
    sweeps = {duration: read_table(folder / f"autozero_sweep_{duration}us.txt") for duration in SWEEPS_US}
    return autozero(read_table(folder / "autozero_row.txt"), read_table(folder / "autozero_settled.txt"), sweeps, settings)


# AUTO-ZERO LOOP STABILITY

def same_sweep(first, second):
    if len(first["frequency"]) != len(second["frequency"]) or not np.allclose(first["frequency"], second["frequency"], rtol=1e-9):
        raise MeasurementError(f"{first.path} and {second.path} hold different frequencies")


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def continuous_phase(gain):
    """Phase in degrees, unwrapped from the first frequency on."""
    return np.degrees(np.unwrap(np.angle(gain)))


def loop(voltage, current, returned, injected, through, fed):
    """Phase margin in degrees and unity-gain frequency in Hz of one loop. Each break is differential,
    so every ratio is taken between the differences of the two sides."""
    same_sweep(voltage, current)
    frequency = voltage["frequency"].real

    def difference(table, pair):
        return table[pair[0]] - table[pair[1]]

    voltage_ratio = -difference(voltage, returned) / difference(voltage, injected)
    current_ratio = -difference(current, through) / difference(current, fed)
    gain = middlebrook(voltage_ratio, current_ratio)
    unity = need_crossing(frequency, np.abs(gain), 1.0, 0.0, "fall", "the loop gain")
    return 180 + value_at(frequency, continuous_phase(gain), unity), unity


def stability_run(folder):
    folder = pathlib.Path(folder)
    breaks = {
        "az1": ((("v(inn_s)", "v(inp_s)"), ("v(m1p)", "v(m1n)")), (("i(vj1p)", "i(vj1n)"), ("i(vf1p)", "i(vf1n)"))),
        "az2": ((("v(xc.o2p)", "v(xc.o2n)"), ("v(m2p)", "v(m2n)")), (("i(vj2p)", "i(vj2n)"), ("i(vf2p)", "i(vf2n)"))),
    }
    figures = []
    for name, ((returned, injected), (through, fed)) in breaks.items():
        voltage = read_table(folder / f"stability_{name}_voltage.txt")
        current = read_table(folder / f"stability_{name}_current.txt")
        margin, unity = loop(voltage, current, returned, injected, through, fed)
        figures += [("phase_margin_deg", margin), (f"ugf_{name}_mhz", unity / 1e6)]
    return figures


# INPUT-REFERRED NOISE

def noise(response, output_noise):
    """Gain from the ramp to the OPA2 output at 1 kHz, its -3 dB frequency, and the output noise
    referred to the ramp input. The ramp source carries 1 V of AC."""
    frequency = response["frequency"].real
    gain = np.abs(response["v(xc.o2p)"] - response["v(xc.o2n)"])
    gain_low = value_at(frequency, gain, 1e3)
    if gain_low <= 1 or output_noise <= 0:
        raise MeasurementError(f"gain {gain_low:.4g} and output noise {output_noise:.4g} V leave no input noise")
    corner = need_crossing(frequency, gain, gain_low / math.sqrt(2), 0.0, "fall", "the gain")
    return [("ramp_to_opa2_gain", gain_low), ("comparator_bandwidth_mhz", corner / 1e6),
            ("input_noise_uv", output_noise / gain_low * 1e6)]


def noise_run(folder):
    folder = pathlib.Path(folder)
    path = folder / "noise_total.txt"
    return noise(read_table(folder / "noise_gain.txt"), need(read_values(path), "onoise_total", path))


# DELAY CHAIN

# The trim halts its runs on a time condition, which adds a breakpoint there. CHAIN_FROM therefore sits
# on the first corner of the start source, already a breakpoint, or the halted runs would step other
# times than the chain testbench's own run and read another span.
CHAIN_FROM = 17e-9
CLEAR_FROM = 28e-9  # after the chain spans, before start falls
TAPS_IN_CHAIN = 16


def trim_span(row, vddl):
    """Chain input (the replica's stop route) to tap 16 in s, or None when tap 16 never rose in the run."""
    time, half = row["time"], vddl / 2
    chain_input = need_crossing(time, row["v(xchain.rstop)"], half, CHAIN_FROM, "rise", "the chain input")
    last = crossing(time, row["v(tap16)"], half, CHAIN_FROM, "rise")
    return None if last is None else last - chain_input


def trim_run(folder):
    """Span in ns of a chain testbench run that may have stopped after tap 16 rose."""
    folder = pathlib.Path(folder)
    path = folder / "chain_settings.txt"
    span = trim_span(read_table(folder / "chain_row.txt"), need(read_values(path), "vddl", path))
    return None if span is None else span * 1e9


def chain(row, vddl):
    """Integral error of the tap times against the straight line from the chain input to tap 16,
    the span, the replica's delay from start, and the clearing of tap 16 after start falls."""
    time, half = row["time"], vddl / 2
    start = need_crossing(time, row["v(start)"], half, CHAIN_FROM, "rise", "start")
    chain_input = need_crossing(time, row["v(xchain.rstop)"], half, CHAIN_FROM, "rise", "the chain input")
    taps = np.array([need_crossing(time, row[f"v(tap{tap})"], half, CHAIN_FROM, "rise", f"tap {tap}")
                     for tap in range(1, TAPS_IN_CHAIN + 1)])
    span = taps[-1] - chain_input
    ideal = chain_input + np.arange(1, TAPS_IN_CHAIN + 1) * span / TAPS_IN_CHAIN
    fall = need_crossing(time, row["v(start)"], half, CLEAR_FROM, "fall", "start")
    cleared = need_crossing(time, row["v(tap16)"], half, CLEAR_FROM, "fall", "tap 16")
    return [("inl_ps", float(np.max(np.abs(taps - ideal))) * 1e12), ("span_ns", span * 1e9),
            ("replica_ps", (chain_input - start) * 1e12), ("clear_ns", (cleared - fall) * 1e9)]


def chain_run(folder):
    folder = pathlib.Path(folder)
    path = folder / "chain_settings.txt"
    return chain(read_table(folder / "chain_row.txt"), need(read_values(path), "vddl", path))


# PRINTING

def lines(figures):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in figures]


RUNS = {"column": column_run, "chain": chain_run, "autozero": autozero_run, "stability": stability_run,
        "noise": noise_run}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in RUNS:
        sys.exit(f"usage: measure.py {{{','.join(RUNS)}}} [RUN_FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("measure.py: no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = RUNS[argv[1]](folder)
    except MeasurementError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
