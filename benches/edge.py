import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import column_model  # noqa: E402
import simulation  # noqa: E402
import trim  # noqa: E402

ROOT = simulation.ROOT

PERIOD = 16e-9  # CNT_CLK
HALF = 8e-9
LSB = 0.5e-9
EDGE_TIME = 2e-9  # comparator output edge
EDGE_STEP = 50e-12  # corner spacing along a rising comparator edge
LEAD = 50e-12  # flip ahead of the clock edge in the row

# SHORT CONVERSIONS (benches/edge_timing.sp)
FIRST_BASE = 32e-9
CONVERSION = 64e-9
START_OFFSET = 16e-9  # CNT_CLK edge that arms the stop generator
TARGETS = {"clkb": 40e-9, "clk": 48e-9}  # target edges after the base
TARGET_FIELDS = {"clkb": "t_edge40", "clk": "t_edge48"}
STOP_EDGES = {40: "t_edge40", 48: "t_edge48", 56: "t_edge56"}  # ns after the base
FIRST_DELAY_GUESS = 0.8e-9  # down-shifter delay before it is measured
WINDOW_STEPS = 7
WINDOW_RANGE = (50e-12, 650e-12)

# ROW (benches/edge.sp)
ROW = 170 * PERIOD
RESET_FLIP = 804.25e-9  # 4.25 ns after a CNT_CLK edge, mid-code
ROW_TARGETS = (("clk", 2016e-9), ("clkb", ROW + 2040e-9))
UNFLIPS = (610e-9, 1606e-9)  # in the row's two dips

ROW_FIGURE = re.compile(r"^(code_error_lsb|(dout|ideal|flag|valid|lead_ps)_row\d)\s*=")
LOGIC = ROOT / "build/rtl/column_logic.vvp"
COSIM = ROOT / "sim/column_logic_cosim.sp"
CONVERSION_LINE = re.compile(r"^conversion\s+(.*)$", re.MULTILINE)
CONVERSION_FIELDS = ("index", "t_start", "t_rstop", "t_qa", "t_qb", "t_stopb", "t_edge40", "t_edge48",
                     "t_edge56", "qa", "qb", "ones")


# COMPARATOR OUTPUT

def rising(start, vdd):
    """A 2 ns rise from 0 to vdd with a corner every EDGE_STEP, so that the time step stays fine over
    the flip."""
    count = max(1, round(EDGE_TIME / EDGE_STEP))
    return [(start + EDGE_TIME * i / count, vdd * i / count) for i in range(count + 1)]


def comparator_source(vdd, rises, falls, end):
    """PWL line of the comparator output: high from power-up, falling and rising at the given times."""
    events = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    points = [(0.0, 0.0), (1e-9, vdd)]
    for time, kind in events:
        if time < points[-1][0] + 1e-12:
            raise ValueError(f"comparator edge at {time:.4e} s overlaps the one before")
        if kind == "rise":
            points += rising(time, vdd)
        else:
            points += [(time, vdd), (time + EDGE_TIME, 0.0)]
    points.append((max(end, points[-1][0] + 1e-9), points[-1][1]))
    body = " ".join(f"{time * 1e9:.5f}n {level:.6g}" for time, level in points)
    return f"Vin in_src 0 pwl({body})"


def flip_source_time(edge, clock_offset, delay, lead=LEAD):
    """When the comparator edge must start so that start crosses lead ahead of the clock edge at the
    latches (nominal edge plus its own offset)."""
    return edge + clock_offset - lead - delay


# SHORT CONVERSIONS

def conversions(log):
    """Every 'conversion' line of a timing run, as dictionaries of floats."""
    found = []
    for line in CONVERSION_LINE.findall(log):
        values = line.split()
        if len(values) != len(CONVERSION_FIELDS):
            raise simulation.SimulationError(f"garbled conversion line: {line}")
        try:
            found.append(dict(zip(CONVERSION_FIELDS, (float(value) for value in values))))
        except ValueError:
            raise simulation.SimulationError(f"garbled conversion line: {line}") from None
    return found


def code(start_edge, qa, qb, ones, t_qa, t_qb):
    """The logic's code from the latch outputs: D = 32k + 16h - n, with k the CNT_CLK edges after the
    conversion start up to and including the stopping edge. The flip-flop that set first stopped the
    chain, because the other one sets on a later edge, after the logic has sampled both. None when
    nothing stopped the chain."""
    rose = [(t_qa, 0)] if qa else []
    rose += [(t_qb, 1)] if qb else []
    if not rose:
        return None
    if any(time < 0 for time, _ in rose):
        raise simulation.SimulationError("a flip-flop is set but its rise was not measured")
    t_stop, half = min(rose)
    if t_stop <= start_edge:
        raise simulation.SimulationError("the stop came before the conversion started")
    count = math.floor((t_stop - start_edge) / PERIOD)
    return 32 * count + 16 * half - int(ones)


def stopping_edge(start_edge, codeword, ones):
    """Nominal time of the clock edge that stopped the chain, from the code and the ones count."""
    count, half = divmod(codeword + ones, 32)
    if half not in (0, 16):
        raise ValueError("a code and its ones count give no clock edge")
    return start_edge + count * PERIOD + (HALF if half else 0.0)


def reading(conversion, target):
    """Code, lead, catch and delta of one short conversion whose flip aimed at the target edge
    ('clk' or 'clkb')."""
    base = FIRST_BASE + CONVERSION * conversion["index"]
    start_edge = base + START_OFFSET
    for name in ("t_start", "t_rstop", TARGET_FIELDS[target]):
        if conversion[name] < 0:
            raise simulation.SimulationError(f"conversion {int(conversion['index'])} has no {name}")
    codeword = code(start_edge, conversion["qa"] > 0.5, conversion["qb"] > 0.5, conversion["ones"],
                    conversion["t_qa"], conversion["t_qb"])
    found = {"code": codeword, "lead": conversion[TARGET_FIELDS[target]] - conversion["t_start"],
             "t_start": conversion["t_start"], "start": conversion["t_start"] - start_edge,
             "clock_offset": conversion[TARGET_FIELDS[target]] - (base + TARGETS[target]),
             "caught": False, "delta": None, "stop_path": None, "stop_edge": None, "stop_delay": None}
    if codeword is None:
        return found
    edge = stopping_edge(start_edge, codeword, int(conversion["ones"]))
    offset = round((edge - base) * 1e9)
    found["stop_edge"] = "clkb" if (offset // 8) % 2 else "clk"
    found["caught"] = offset == round(TARGETS[target] * 1e9)
    if offset in STOP_EDGES and conversion[STOP_EDGES[offset]] > 0 and conversion["t_stopb"] > 0:
        stop_path = conversion["t_stopb"] - conversion[STOP_EDGES[offset]]
        found["stop_path"] = stop_path
        found["delta"] = stop_path - (conversion["t_rstop"] - conversion["t_start"])
        flip_flop = conversion["t_qb"] if found["stop_edge"] == "clkb" else conversion["t_qa"]
        found["stop_delay"] = flip_flop - conversion[STOP_EDGES[offset]]
    return found


def bracket(tried, lower=WINDOW_RANGE[0], upper=WINDOW_RANGE[1]):
    """The arm window lies between the longest lead not caught and the shortest lead caught."""
    missed = [lead for lead, caught in tried if not caught]
    caught = [lead for lead, caught in tried if caught]
    low = max(missed, default=lower)
    high = min(caught, default=upper)
    if low >= high:
        raise simulation.SimulationError("a flip was caught ahead of a longer lead that was not")
    return low, high


# RUNS


def timing_run(folder, name, header, netlist, vctrl, vdd, flips):
    """One short run. flips lists (target, comparator edge start) in conversion order."""
    base_times = [FIRST_BASE + CONVERSION * index for index in range(len(flips))]
    rises = [start for _, start in flips]
    falls = list(base_times)
    end = FIRST_BASE + CONVERSION * len(flips)
    source = comparator_source(vdd, rises, falls, end)
    body = source + "\n" + simulation.deck_body(ROOT / "benches/edge_timing.sp")
    deck = simulation.assemble("Short conversions of the TDC", header, netlist, body,
                         {"vctrl_set": f"{vctrl:.6f}", "count": len(flips)})
    found = conversions(simulation.simulate(folder, name, deck))
    if len(found) != len(flips):
        raise simulation.SimulationError(f"{name} read {len(found)} conversions of {len(flips)}")
    return [reading(conversion, target) for conversion, (target, _) in zip(found, flips)]


def placement(folder, header, netlist, vctrl, vdd):
    """Down-shifter delay and clock offset for a flip ahead of each kind of edge, from one short run."""
    flips = []
    for index, target in enumerate(("clkb", "clk")):
        edge = FIRST_BASE + CONVERSION * index + TARGETS[target]
        flips.append((target, flip_source_time(edge, 0.0, FIRST_DELAY_GUESS)))
    readings = timing_run(folder, "placement", header, netlist, vctrl, vdd, flips)
    placed = {}
    for (target, source_start), found in zip(flips, readings):
        if found["delta"] is None:
            raise simulation.SimulationError(f"the placement run read no stop path for the {target} case")
        placed[target] = dict(found, delay=found["t_start"] - source_start)
    return placed


def row_source(vdd, placed):
    """Comparator output of the two rows, each signal flip LEAD ahead of its edge at the latches."""
    rises, falls = [], []
    for row, (target, edge) in enumerate(ROW_TARGETS):
        start = row * ROW
        rises.append(start + RESET_FLIP - placed["clk"]["delay"])
        rises.append(flip_source_time(edge, placed[target]["clock_offset"], placed[target]["delay"]))
        falls += [start + unflip for unflip in UNFLIPS]
    return comparator_source(vdd, rises, falls, 2 * ROW + 10e-9)


def main():
    folder, header, netlist = simulation.bench_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        before = simulation.simulations_cpu_seconds()
        vctrl, span = trim.trim(folder / "trim", header, netlist)
        after_trim = simulation.simulations_cpu_seconds()
        placed = placement(folder / "timing", header, netlist, vctrl, vdd)
        after_placement = simulation.simulations_cpu_seconds()
        if not LOGIC.exists():
            raise simulation.SimulationError(f"{LOGIC} is missing, run make rtl")
        body = row_source(vdd, placed) + "\n" + simulation.deck_body(ROOT / "benches/edge.sp")
        # d_cosim finds the compiled logic through $ROOT, which only the deck's own text gets.
        body = body.replace(f".include {COSIM.relative_to(ROOT)}", COSIM.read_text())
        deck = simulation.assemble("Edge codes with the flip 50 ps before a CNT_CLK and a CNT_CLKb edge", header,
                             netlist, body, {"vctrl_set": f"{vctrl:.6f}", "cds_offset": column_model.CDS_OFFSET})
        log = simulation.simulate(folder, "row", deck)
        after_row = simulation.simulations_cpu_seconds()
    except (simulation.SimulationError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"vctrl_v = {vctrl:.6f}")
    print(f"span_ns = {span:.4f}")
    for target in ("clk", "clkb"):
        print(f"downshifter_delay_ps_{target} = {placed[target]['delay'] * 1e12:.2f}")
    for found in placed.values():
        stop = "qa" if found["stop_edge"] == "clk" else "qb"
        print(f"stop_path_ps_{stop} = {found['stop_path'] * 1e12:.2f}")
        print(f"delta_ps_{stop} = {found['delta'] * 1e12:.2f}")
    figures = [line.strip() for line in log.splitlines() if ROW_FIGURE.match(line.strip())]
    if sum(line.startswith("code_error_lsb") for line in figures) != len(ROW_TARGETS):
        print("error: the row printed no code error for every case", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    print(f"trim_cpu_s = {after_trim - before:.1f}")
    print(f"placement_cpu_s = {after_placement - after_trim:.1f}")
    print(f"row_cpu_s = {after_row - after_placement:.1f}")
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
