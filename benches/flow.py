import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edge  # noqa: E402
import simulation  # noqa: E402
import trim  # noqa: E402

ROOT = simulation.ROOT
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/config.mk"
LIMITS = ROOT / "signoff/column_adc.limits.toml"
PLATFORM = FLOW_HOME / "platforms/ihp-sg13g2"

LATCH_CORNERS = ("ss_cold", "ff_hot")
FLOW_CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PERIOD_NS = 16.0
CLKB_OFFSET_NS = 8.0

# LATCH RUNS
EARLY_LEAD = 1e-9  # master long settled, the shortest clock-to-q
LADDER = tuple(100e-12 * step for step in range(1, 7))  # 100 to 600 ps, across the arm window
FINE_STEPS = 4
PORTS_LINE = re.compile(r"^ports\s+(.*)$", re.MULTILINE)
PORTS_FIELDS = ("index", "t_start", "t_clk32", "t_clkb40", "t_clk48", "t_clkb56", "t_qa", "t_qb", "t_q", "slew",
                "ones")
TIMES = ("t_start", "t_clk32", "t_clkb40", "t_clk48", "t_clkb56", "t_qa", "t_qb", "t_q")  # from the base
CLOCK_EDGES = {"qa": ("t_clk32", "t_clk48"), "qb": ("t_clkb40", "t_clkb56")}
TARGET_EDGES = {"clkb": "t_clkb40", "clk": "t_clk48"}
LONGEST_DELAY = 8e-9  # a flip-flop output later than this after its edge is a measurement fault

# EXTERNAL INPUTS
# The row sequencer sits outside the column on the same CNT_CLK. Its lines cross the whole array,
# so a quarter period is left for them, and at least a register and a buffer come before them.
SEQUENCER_DELAY_NS = (0.5, 4.0)
OUTPUT_DELAY_NS = (0.0, 4.0)
DERATE = (0.95, 1.05)
BUFFER_INPUT_PF = 0.00245  # sg13g2_buf_1 input A, the larger of the slow and fast Liberty


class FlowError(RuntimeError):
    pass


# CORNER HEADERS

def corners(path=LIMITS):
    with open(path, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch)?[ \t]*$", re.MULTILINE)


def corner_header(header, corner):
    """The typical header moved to another corner: the kit's library sections, .temp, vdd and the
    corner's own parameters."""
    process = corner["process"]
    sections = {"mos": process, "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                "hbt": corner.get("hbt", "typ"), "dio": process if process in ("ss", "ff") else "tt"}
    missing = set(sections) - {match[2] for match in SECTION.finditer(header)}
    if missing:
        raise FlowError(f"the header loads no {', '.join(sorted(missing))} section of the kit")
    swapped = SECTION.sub(lambda match: f"{match[1]}{match[2]}_{sections[match[2]]}{match[4] or ''}", header)
    replacements = {r"^\.temp\s+\S+[ \t]*$": f".temp {corner['temp']}",
                    r"^\.param\s+vdd\s*=\s*\S+[ \t]*$": f".param vdd={corner['vdd']}"}
    for name, value in corner.get("params", {}).items():
        replacements[rf"^\.param\s+{name}\s*=\s*\S+[ \t]*$"] = f".param {name}={value}"
    for pattern, line in replacements.items():
        swapped, count = re.subn(pattern, line, swapped, flags=re.MULTILINE)
        if count != 1:
            raise FlowError(f"the header has {count} lines for '{line.split('=')[0]}', not one")
    return swapped


# LATCH OUTPUTS

def port_lines(log):
    """Every 'ports' line of a latch run, as dictionaries of floats, with the times made absolute."""
    found = []
    for line in PORTS_LINE.findall(log):
        values = line.split()
        if len(values) != len(PORTS_FIELDS):
            raise simulation.SimulationError(f"garbled ports line: {line}")
        try:
            conversion = dict(zip(PORTS_FIELDS, (float(value) for value in values)))
        except ValueError:
            raise simulation.SimulationError(f"garbled ports line: {line}") from None
        if not all(map(math.isfinite, conversion.values())):
            raise simulation.SimulationError(f"garbled ports line: {line}")
        base = edge.FIRST_BASE + edge.CONVERSION * conversion["index"]
        for name in TIMES:
            if conversion[name] > 0:
                conversion[name] += base
        found.append(conversion)
    return found


def launching_edge(conversion, port):
    """The last edge of the port's own clock ahead of its rise."""
    rise = conversion[f"t_{port}"]
    edges = [conversion[name] for name in CLOCK_EDGES[port] if 0 < conversion[name] < rise]
    if not edges:
        raise simulation.SimulationError(f"conversion {int(conversion['index'])}: {port} rose before any edge of its clock")
    return max(edges)


def delays(conversion):
    """Delays of qa, qb and the settled q bits after the edge that launched each, in s. The first
    flip-flop to set stops the chain, so its edge launches q."""
    found = {}
    for port in ("qa", "qb"):
        if conversion[f"t_{port}"] > 0:
            found[port] = conversion[f"t_{port}"] - launching_edge(conversion, port)
            if not 0 < found[port] < LONGEST_DELAY:
                raise simulation.SimulationError(f"conversion {int(conversion['index'])}: {port} delay "
                                           f"{found[port] * 1e9:.3f} ns is out of range")
    if not found:
        return found, None
    first = min(("qa", "qb"), key=lambda port: conversion[f"t_{port}"] if port in found else float("inf"))
    stop_edge = conversion[f"t_{first}"] - found[first]
    if conversion["t_q"] > 0:
        found["q"] = conversion["t_q"] - stop_edge
    return found, stop_edge


def extremes(samples):
    """(min, max) of each port's delays over every sample."""
    pooled = {}
    for sample in samples:
        for port, delay in sample.items():
            pooled.setdefault(port, []).append(delay)
    missing = {"qa", "qb", "q"} - pooled.keys()
    if missing:
        raise simulation.SimulationError(f"no run measured {', '.join(sorted(missing))}")
    return {port: (min(values), max(values)) for port, values in pooled.items()}


def latch_run(folder, name, header, netlist, vctrl, vdd, flips):
    """One run of short conversions. flips lists (target, comparator edge start) in conversion order."""
    rises = [start for _, start in flips]
    falls = [edge.FIRST_BASE + edge.CONVERSION * index for index in range(len(flips))]
    source = edge.comparator_source(vdd, rises, falls, edge.FIRST_BASE + edge.CONVERSION * len(flips))
    body = source + "\n" + simulation.deck_body(ROOT / "benches/latch_ports.sp")
    deck = simulation.assemble("Port timing of the tap latches", header, netlist, body,
                         {"vctrl_set": f"{vctrl:.6f}", "count": len(flips)})
    found = port_lines(simulation.simulate(folder, name, deck))
    if len(found) != len(flips):
        raise simulation.SimulationError(f"{name} read {len(found)} conversions of {len(flips)}")
    return found


def catches(conversions, flips):
    """(lead, caught) of each conversion for its target edge, with the down-shifter delay and the
    clock offset that the run showed."""
    tried = {target: [] for target in TARGET_EDGES}
    placement = {target: [] for target in TARGET_EDGES}
    for index, (conversion, (target, source_start)) in enumerate(zip(conversions, flips)):
        target_edge = conversion[TARGET_EDGES[target]]
        if conversion["t_start"] < 0 or target_edge < 0:
            raise simulation.SimulationError(f"conversion {index} has no start or no {target} edge")
        _, stop_edge = delays(conversion)
        caught = stop_edge is not None and abs(stop_edge - target_edge) < 1e-12
        tried[target].append((target_edge - conversion["t_start"], caught))
        base = edge.FIRST_BASE + edge.CONVERSION * index
        placement[target].append((conversion["t_start"] - source_start,
                                  target_edge - base - edge.TARGETS[target]))
    return tried, placement


def ladder_flips(leads, delay=edge.FIRST_DELAY_GUESS, offsets=None):
    """(target, comparator edge start) of each conversion, for a flip the given lead ahead of its
    target edge at the latches."""
    flips = []
    for index, (target, lead) in enumerate(leads):
        base = edge.FIRST_BASE + edge.CONVERSION * index
        offset = offsets[target] if offsets else 0.0
        shift = delay[target] if isinstance(delay, dict) else delay
        flips.append((target, edge.flip_source_time(base + edge.TARGETS[target], offset, shift, lead)))
    return flips


def fine_leads(tried, steps=FINE_STEPS):
    """Leads spread inside the bracket of each target's arm window edge."""
    leads = []
    for target, points in tried.items():
        if all(caught for _, caught in points) or not any(caught for _, caught in points):
            raise simulation.SimulationError(f"the ladder did not bracket the arm window of the {target} edge")
        low, high = edge.bracket(points)
        leads += [(target, low + (high - low) * (step + 1) / (steps + 1)) for step in range(steps)]
    return leads


def latch_corner(folder, header, netlist, corner):
    """Every port delay and output slew sample at one corner. The early flips place the ladder,
    and the ladder brackets each edge of the arm window for the fine run."""
    vctrl, _ = trim.trim(folder / "trim", header, netlist)
    vdd = corner["vdd"]
    conversions = []
    placement = None
    leads = [(target, EARLY_LEAD) for target in TARGET_EDGES]
    for name in ("early", "coarse", "fine"):
        flips = ladder_flips(leads, *(placement or ()))
        found = latch_run(folder / "ports", name, header, netlist, vctrl, vdd, flips)
        conversions += found
        tried, shown = catches(found, flips)
        if placement is None:
            placement = ({target: sum(delay for delay, _ in rows) / len(rows) for target, rows in shown.items()},
                         {target: sum(offset for _, offset in rows) / len(rows) for target, rows in shown.items()})
            leads = [(target, lead) for lead in LADDER for target in TARGET_EDGES]
        elif name == "coarse":
            leads = fine_leads(tried)

    samples = [delays(conversion)[0] for conversion in conversions]
    slews = [conversion["slew"] for conversion in conversions if conversion["slew"] > 0]
    return samples, slews, vctrl


# CONSTRAINTS

def sdc(port_delays, slews):
    """The block's constraints, in ns."""
    lines = ["current_design column_logic", "",
             f"create_clock -name CNT_CLK -period {PERIOD_NS} [get_ports cnt_clk]",
             "# CNT_CLKb reaches only the tap latches, so it is virtual here",
             f"create_clock -name CNT_CLKb -period {PERIOD_NS} -waveform {{{CLKB_OFFSET_NS} {PERIOD_NS}}}",
             f"set_timing_derate -early {DERATE[0]}", f"set_timing_derate -late {DERATE[1]}", "",
             "# TAP LATCHES"]
    # q settles after whichever flip-flop stopped the chain. CNT_CLKb's edge is the later one in
    # each period, so q is timed from it.
    clocks = {"qa": "CNT_CLK", "qb": "CNT_CLKb", "q": "CNT_CLKb"}
    ports = {"qa": "[get_ports qa]", "qb": "[get_ports qb]", "q": "[get_ports {q[*]}]"}
    for port, (low, high) in port_delays.items():
        lines.append(f"set_input_delay -clock {clocks[port]} -min {low * 1e9:.4f} {ports[port]}")
        lines.append(f"set_input_delay -clock {clocks[port]} -max {high * 1e9:.4f} {ports[port]}")
    lines.append(f"set_input_transition -min {slews[0] * 1e9:.4f} [get_ports {{qa qb q[*]}}]")
    lines.append(f"set_input_transition -max {slews[1] * 1e9:.4f} [get_ports {{qa qb q[*]}}]")
    lines += ["", "# ROW SEQUENCER",
              f"set_input_delay -clock CNT_CLK -min {SEQUENCER_DELAY_NS[0]} [get_ports {{row_sync rst_n}}]",
              f"set_input_delay -clock CNT_CLK -max {SEQUENCER_DELAY_NS[1]} [get_ports {{row_sync rst_n}}]",
              "set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {row_sync rst_n}]", "",
              "# OUTPUTS",
              "# arm and tdc_rst drive a kit buffer each at the latches. The readout lines get the same load.",
              f"set_output_delay -clock CNT_CLK -min {OUTPUT_DELAY_NS[0]} [all_outputs]",
              f"set_output_delay -clock CNT_CLK -max {OUTPUT_DELAY_NS[1]} [all_outputs]",
              f"set_load {BUFFER_INPUT_PF} [all_outputs]"]
    return "\n".join(lines) + "\n"


# FLOW REPORTS

UNCONSTRAINED_NS = 1e3
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)
AREA = re.compile(r"^cell area (\d+(?:\.\d+)?)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
REPAIRS = re.compile(r"^\[INFO RSZ-\d+\] ((?!Repair move sequence).*)$", re.MULTILINE)
REPAIR_LOGS = ("3_3_place_gp.log", "3_4_place_resized.log", "4_1_cts.log", "5_1_grt.log")


def slacks(report):
    """Worst setup and hold slack of one corner's report, in ns."""
    found = {kind: float(value) for kind, value in SLACK.findall(report)}
    if set(found) != {"max", "min"} or len(SLACK.findall(report)) != 2:
        raise FlowError("the timing report does not hold exactly one setup and one hold slack")
    # OpenSTA reports a huge slack where nothing is constrained.
    if any(abs(value) > UNCONSTRAINED_NS for value in found.values()):
        raise FlowError("the timing report has an unconstrained slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports."""
    if not reports:
        raise FlowError("no corner was timed")
    pairs = [slacks(report) for report in reports.values()]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def cell_area(report):
    found = AREA.findall(report)
    if len(found) != 1:
        raise FlowError("the timing report holds no single cell area")
    return float(found[0])


def route_violations(log):
    """Violations left by the detailed router's last iteration."""
    found = VIOLATIONS.findall(log)
    if not found or "Complete detail routing" not in log:
        raise FlowError("the detailed route log holds no final violation count")
    return int(found[-1])


# RUNS


def run_logged(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} failed, see {log}")


def flow(folder, sdc_path):
    work = folder / "orfs"
    env = dict(os.environ, FLOW_ROOT=str(ROOT), FLOW_SDC=str(sdc_path), WORK_HOME=str(work), NUM_CORES="1")
    run_logged(["make", "-j1", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "route"],
               folder / "flow.log", env)
    results = work / "results/ihp-sg13g2/column_logic/base"
    logs = work / "logs/ihp-sg13g2/column_logic/base"
    reports = {}
    for corner, library in FLOW_CORNERS.items():
        report = folder / f"timing_{corner}.rpt"
        corner_env = dict(env, ROUTED_ODB=str(results / "5_route.odb"), CORNER_LIB=str(PLATFORM / "lib" / library),
                          RCX_RULES=str(PLATFORM / "rcx_patterns.rules"), REPORT=str(report))
        run_logged(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/report.tcl")],
                   folder / f"timing_{corner}.log", corner_env)
        if not report.exists():
            raise FlowError(f"{report} is missing")
        reports[corner] = report.read_text()
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"{route_log} is missing")
    repairs = []
    for name in REPAIR_LOGS:
        path = logs / name
        if path.exists():
            repairs += [f"{name.split('.')[0]}: {line.replace('=', ':')}" for line in REPAIRS.findall(path.read_text())]
    return reports, route_log.read_text(), repairs


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow"))
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    table = corners()

    try:
        before, started = simulation.simulations_cpu_seconds(), time.time()
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(latch_corner, folder / name, corner_header(header, table[name]), netlist,
                                      table[name]) for name in LATCH_CORNERS}
            runs = {name: job.result() for name, job in jobs.items()}
        latch_cpu, latch_wall = simulation.simulations_cpu_seconds() - before, time.time() - started
        samples = [sample for found, _, _ in runs.values() for sample in found]
        port_delays = extremes(samples)
        slews = [slew for _, found, _ in runs.values() for slew in found]
        if not slews:
            raise simulation.SimulationError("no run measured a latch output slew")
        slews = (min(slews), max(slews))
        sdc_path = folder / "column_logic.sdc"
        sdc_path.write_text(sdc(port_delays, slews))

        reports, route_log, repairs = flow(folder, sdc_path)
        setup, hold = worst_slacks(reports)
        violations = route_violations(route_log)
        area = cell_area(reports["slow"])
    except (simulation.SimulationError, FlowError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area:.1f}")
    for corner, report in reports.items():
        corner_setup, corner_hold = slacks(report)
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for port, (low, high) in port_delays.items():
        print(f"{port}_delay_min_ns = {low * 1e9:.4f}")
        print(f"{port}_delay_max_ns = {high * 1e9:.4f}")
    print(f"latch_slew_min_ns = {slews[0] * 1e9:.4f}")
    print(f"latch_slew_max_ns = {slews[1] * 1e9:.4f}")
    for name, (_, _, vctrl) in runs.items():
        print(f"vctrl_{name}_v = {vctrl:.6f}")
    print(f"latch_cpu_s = {latch_cpu:.1f}")
    print(f"latch_wall_s = {latch_wall:.1f}")
    print(f"flow_cpu_s = {simulation.simulations_cpu_seconds() - before - latch_cpu:.1f}")
    print(f"bench_cpu_s = {simulation.simulations_cpu_seconds():.1f}")
    for line in repairs:
        print(f"# {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
