import csv
import math
import os
import pathlib
import re
import sys

import numpy as np

import measure
import simulation

SPAN_NS = 8.0  # half a CNT_CLK period across the 16 stages
STAGE_PS = SPAN_NS * 1e3 / measure.TAPS_IN_CHAIN
TRIM_RUNS = 3
# A span 20 ps off moves tap 16 by 0.04 LSB. That is four times the span's solver noise, so a search
# that has converged does not trip it, while a start far off or a bent curve does.
SPAN_TOLERANCE_NS = 0.02
VCTRL_LIMITS = (0.45, 1.32)
SLOW_STEP = 0.08  # V, taken up when tap 16 never rose in the window
MIN_CHORD = 0.004  # V
STOP_FRACTION = 0.9  # of vddl, on tap 16, well past the half-supply crossing that is measured
DELAY_TABLE = simulation.ROOT / "tables/delay_stage.csv"
TABLE_COLUMNS = ["process", "temp_c", "vddl_v", "vctrl_v", "rise_ps", "fall_ps", "leg_current_ua"]


# START FROM THE STAGE-DELAY TABLE

def corner_of(header):
    """Process, temperature and vddl that a corner header simulates."""
    found = []
    for pattern in (r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_([a-z]+?)(?:_mismatch)?\s*$",
                    r"^\.temp\s+(\S+)\s*$", r"^\.param\s+vddl\s*=\s*(\S+)\s*$"):
        matches = re.findall(pattern, header, flags=re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise simulation.SimulationError(f"the corner header holds {len(matches)} lines for {pattern}, not one")
        found.append(matches[0])
    try:
        return found[0].lower(), float(found[1]), float(found[2])
    except ValueError:
        raise simulation.SimulationError(f"the corner header gives temperature {found[1]} and vddl {found[2]}") from None


def table_start(process, temp, vddl, path=DELAY_TABLE):
    """The vctrl at which the table's stage rises in STAGE_PS, with the first and second derivative
    of log(delay) in vctrl there (1/V and 1/V2).
    The table is read at its own temperature and supply, never between them, because every corner and
    crossing lies on its grid and the stage delay is not linear in either between -40 and 85 C."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise simulation.SimulationError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != TABLE_COLUMNS:
        raise simulation.SimulationError(f"{path} does not begin with the columns {','.join(TABLE_COLUMNS)}")
    points = []
    for row in rows[1:]:
        if len(row) != len(TABLE_COLUMNS):
            raise simulation.SimulationError(f"{path} holds a row of {len(row)} fields: {','.join(row)}")
        try:
            at = row[0] == process and abs(float(row[1]) - temp) < 0.5 and abs(float(row[2]) - vddl) < 0.005
            if at and row[4]:
                points.append((float(row[3]), float(row[4])))
        except ValueError:
            raise simulation.SimulationError(f"{path} holds a row that is not numbers: {','.join(row)}") from None
    if len(points) < 3:
        raise simulation.SimulationError(f"{path} has no stage delays at {process}, {temp:g} C and {vddl:g} V")

    vctrl, delay = np.array(sorted(points)).T
    if np.any(np.diff(vctrl) <= 0) or np.any(delay <= 0) or np.any(np.diff(delay) >= 0):
        raise simulation.SimulationError(f"the stage delay of {path} does not fall as vctrl rises at {process}, "
                                         f"{temp:g} C and {vddl:g} V")
    if not delay[-1] <= STAGE_PS <= delay[0]:
        raise simulation.SimulationError(f"{path} never reaches {STAGE_PS:g} ps at {process}, {temp:g} C and {vddl:g} V")
    logarithm = np.log(delay)
    start = float(np.interp(math.log(STAGE_PS), logarithm[::-1], vctrl[::-1]))
    slope = np.gradient(logarithm, vctrl)
    curvature = np.gradient(slope, vctrl)
    return start, float(np.interp(start, vctrl, slope)), float(np.interp(start, vctrl, curvature))


# VCTRL SEARCH

def secant(v_old, span_old, v_new, span_new, target=SPAN_NS, curvature=0.0):
    """Next vctrl from two spans, on the logarithm of the span, which is near linear in vctrl.
    The step runs from the newest point, so it stays on the side of the newest span."""
    # The chord's slope is the curve's at the chord's middle. The table's curvature moves it to the
    # newest point, because a first run 40 mV off (ss at 85 C) otherwise leaves the third about 20 ps off.
    slope = (math.log(span_new) - math.log(span_old)) / (v_new - v_old) + curvature * (v_new - v_old) / 2
    if slope >= 0:
        raise simulation.SimulationError("the span did not fall as vctrl rose")
    return v_new + (math.log(target) - math.log(span_new)) / slope


def clamp(v):
    return min(max(v, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])


def search(span_at, start, slope, curvature=0.0, runs=TRIM_RUNS, tolerance=SPAN_TOLERANCE_NS):
    """A fixed count of runs on vctrl from the table's start, slope and curvature. span_at(v) gives the
    span in ns, or None when the chain was slower than its window. Returns the last vctrl tried and
    its span."""
    tried = []
    v = clamp(start)
    for run in range(runs):
        span = span_at(v)
        tried.append((v, span))
        if run == runs - 1:
            break
        known = [(volts, ns) for volts, ns in tried if ns is not None]
        if span is None:
            v = clamp(v + SLOW_STEP)
            continue
        apart = [point for point in known[:-1] if abs(point[0] - v) >= MIN_CHORD]
        if apart:
            v_old, span_old = min(apart, key=lambda point: abs(point[0] - v))
            v = clamp(secant(v_old, span_old, v, span, curvature=curvature))
        else:
            # A chord under MIN_CHORD is mostly the span's numerical noise (about 5 ps, 0.2 mV), so
            # the table's slope is kept for it.
            v = clamp(v + (math.log(SPAN_NS) - math.log(span)) / slope)

    v_last, span_last = tried[-1]
    if span_last is None:
        raise simulation.SimulationError(f"the chain never spanned its window at vctrl = {v_last:.4f} V")
    if abs(span_last - SPAN_NS) > tolerance:
        runs_read = ", ".join(f"{volts:.4f} V {'none' if ns is None else f'{ns:.4f} ns'}" for volts, ns in tried)
        raise simulation.SimulationError(f"the trim ended on a span of {span_last:.4f} ns, more than "
                                         f"{tolerance * 1e3:g} ps off {SPAN_NS:g} ns ({runs_read})")
    return v_last, span_last


def halted(body):
    """The chain testbench's lines with a stop once tap 16 has risen after the power-up. Up to the
    stop the run is the chain testbench's own, step for step."""
    lines = body.split("\n")
    runs = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, flags=re.IGNORECASE)]
    if len(runs) != 1:
        raise simulation.SimulationError(f"the chain testbench holds {len(runs)} tran lines, not one")
    # Every condition must hold. tap16 can still be high from the power-up when the chain input rises
    # (slow corners at a low vctrl), and then the span reads as too slow.
    stop = [f"let tap16_high = {STOP_FRACTION} * vddl",
            f"stop when time gt {measure.CHAIN_FROM * 1e9:g}n when v(xchain.rstop) gt $&tap16_high"
            " when v(tap16) gt $&tap16_high"]
    return "\n".join(lines[:runs[0]] + stop + lines[runs[0]:])


def trim(folder, header, netlist):
    """Searches vctrl for an 8 ns span on the nominal chain in the chain testbench, at the corner."""
    header = simulation.nominal(header)
    start, slope, curvature = table_start(*corner_of(header))
    body = halted(simulation.deck_body(simulation.ROOT / "benches/chain.sp"))
    title = "Chain span at one vctrl"
    count = [0]

    def span_at(v):
        count[0] += 1
        deck = simulation.assemble(title, header, netlist, body, {"vctrl_set": f"{v:.6f}"})
        (folder / "chain_row.txt").unlink(missing_ok=True)
        simulation.simulate(folder, f"trim{count[0]}", deck)
        try:
            return measure.trim_run(folder)
        except measure.MeasurementError as failure:
            raise simulation.SimulationError(str(failure)) from None

    return search(span_at, start, slope, curvature)


# ROW WITH THE TRIMMED CHAIN

def main(argv):
    if len(argv) != 2:
        sys.exit("usage: trim.py DECK")
    folder, header, netlist = simulation.bench_inputs()

    try:
        before = simulation.simulations_cpu_seconds()
        vctrl, span = trim(folder / "trim", header, netlist)
        trim_cpu = simulation.simulations_cpu_seconds() - before
        params = {"vctrl_set": f"{vctrl:.6f}"}
        if "SIGNOFF_LEVEL" in os.environ:
            params["level"] = os.environ["SIGNOFF_LEVEL"]
        log, row = simulation.run_deck(folder, argv[1], header, netlist, params)
    except (simulation.SimulationError, measure.MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"vctrl_v = {vctrl:.6f}")
    print(f"trim_span_ns = {span:.4f}")
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print("\n".join(simulation.printed(log) + row))
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
