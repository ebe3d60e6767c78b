import math
import os
import pathlib
import re
import sys

import measure
import simulation

SPAN_NS = 8.0  # half a CNT_CLK period across the 16 stages
TRIM_STEPS = 5
FIRST_GUESSES = (0.62, 0.80)  # V, two points on either side of every corner's value
VCTRL_LIMITS = (0.45, 1.32)
SLOW_STEP = 0.08  # V, taken up when tap 16 never rose in the window
MIN_CHORD = 0.004  # V
STOP_FRACTION = 0.9  # of vddl, on tap 16, well past the half-supply crossing that is measured


# VCTRL SEARCH

def secant(v_old, span_old, v_new, span_new, target=SPAN_NS):
    """Next vctrl from two spans, on the logarithm of the span, which is near linear in vctrl.
    The chord runs from the newest point, so the step stays on the side of the newest span."""
    slope = (math.log(span_new) - math.log(span_old)) / (v_new - v_old)
    if slope >= 0:
        raise simulation.SimulationError("the span did not fall as vctrl rose")
    return v_new + (math.log(target) - math.log(span_new)) / slope


def clamp(v):
    return min(max(v, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])


def search(span_at, steps=TRIM_STEPS, guesses=FIRST_GUESSES):
    """A fixed count of steps on vctrl. span_at(v) gives the span in ns, or None when the chain
    was slower than its window. Returns the last vctrl tried and its span."""
    tried = []
    v = guesses[0]
    for step in range(steps):
        span = span_at(v)
        tried.append((v, span))
        if step == 0:
            v = guesses[1]
            continue
        known = [(volts, ns) for volts, ns in tried if ns is not None]
        if span is None:
            v = clamp(v + SLOW_STEP)
        elif len(known) < 2:
            v = clamp(v - SLOW_STEP) if span < SPAN_NS else clamp(v + SLOW_STEP)
        else:
            # The partner is the nearest earlier point at least MIN_CHORD away, so the slope follows
            # the curve and stays clear of the span's numerical noise (about 5 ps, 0.2 mV).
            v_new, span_new = known[-1]
            apart = [point for point in known[:-1] if abs(point[0] - v_new) >= MIN_CHORD]
            if apart:
                v_old, span_old = min(apart, key=lambda point: abs(point[0] - v_new))
            else:
                v_old, span_old = max(known[:-1], key=lambda point: abs(point[0] - v_new))
            v = clamp(secant(v_old, span_old, v_new, span_new))
    v_last, span_last = tried[-1]
    if span_last is None:
        raise simulation.SimulationError(f"the chain never spanned its window at vctrl = {v_last:.4f} V")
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
    body = halted(simulation.deck_body(simulation.ROOT / "benches/chain.sp"))
    title = "Chain span at one vctrl"
    count = [0]

    def span_at(v):
        count[0] += 1
        deck = simulation.assemble(title, simulation.nominal(header), netlist, body, {"vctrl_set": f"{v:.6f}"})
        (folder / "chain_row.txt").unlink(missing_ok=True)
        simulation.simulate(folder, f"trim{count[0]}", deck)
        try:
            return measure.trim_run(folder)
        except measure.MeasurementError as failure:
            raise simulation.SimulationError(str(failure)) from None

    return search(span_at)


# ROW WITH THE TRIMMED CHAIN

def main(argv):
    if len(argv) != 2:
        sys.exit("usage: trim.py DECK")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    try:
        vctrl, span = trim(folder / "trim", header, netlist)
        params = {"vctrl_set": f"{vctrl:.6f}"}
        if "SIGNOFF_LEVEL" in os.environ:
            params["level"] = os.environ["SIGNOFF_LEVEL"]
        log, row = simulation.run_deck(folder, argv[1], header, netlist, params)
    except (simulation.SimulationError, measure.MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"vctrl_v = {vctrl:.6f}")
    print(f"trim_span_ns = {span:.4f}")
    print("\n".join(simulation.printed(log) + row))
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
