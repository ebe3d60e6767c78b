import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import edge  # noqa: E402
import simulation  # noqa: E402
import trim  # noqa: E402

SWEEP_LEADS = [400e-12 - 50e-12 * step for step in range(11)]  # 400 ps before the edge to 100 ps after
REFERENCE_FLIP = 36.25e-9  # after the base, 4.25 ns past the CNT_CLK edge at 32 ns, mid-code


# ARM WINDOW

def window_search(run, steps=edge.WINDOW_STEPS, lower=edge.WINDOW_RANGE[0], upper=edge.WINDOW_RANGE[1]):
    """Bisects how far a flip leads both kinds of edge at once. run(leads) takes the aimed lead per
    edge kind and returns each one's measured lead and whether that edge caught it."""
    tried = {target: [] for target in edge.TARGETS}
    for _ in range(steps):
        aims = {}
        for target in edge.TARGETS:
            low, high = edge.bracket(tried[target], lower, upper)
            aims[target] = (low + high) / 2
        for target, (lead, caught) in run(aims).items():
            tried[target].append((lead, caught))
    found = {target: edge.bracket(tried[target], lower, upper) for target in edge.TARGETS}
    for target, (low, high) in found.items():
        if low == lower or high == upper:
            raise simulation.SimulationError(f"the arm window of the {target} edge lies outside {lower * 1e12:.0f} "
                                       f"to {upper * 1e12:.0f} ps")
    return found


# SWEEP

def errors(readings, reference):
    """Code, ideal and error of each conversion against the reference conversion, in LSB. The ideal
    is the reference's code moved by the start crossing's own time, as the row's CDS does."""
    if reference["code"] is None:
        raise simulation.SimulationError("the reference conversion had no stop")
    rows = []
    for found in readings:
        ideal = reference["code"] + (found["start"] - reference["start"]) / edge.LSB
        error = None if found["code"] is None else found["code"] - ideal
        rows.append(dict(found, ideal=ideal, error=error))
    return rows


def worst(rows):
    """The conversion with the largest error magnitude; a conversion without a stop is worst of all."""
    if not rows:
        raise ValueError("no conversions to pick from")
    unstopped = [row for row in rows if row["error"] is None]
    if unstopped:
        return unstopped[0]
    return max(rows, key=lambda row: abs(row["error"]))


# RUNS

def setup(folder):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl, span = trim.trim(folder / "trim", header, netlist)
    placed = edge.placement(folder / "timing", header, netlist, vctrl, vdd)
    return header, netlist, vdd, vctrl, span, placed


def aimed(index, target, lead, placed):
    base = edge.FIRST_BASE + edge.CONVERSION * index
    found = placed[target]
    return target, edge.flip_source_time(base + edge.TARGETS[target], found["clock_offset"], found["delay"], lead)


def window(folder):
    header, netlist, vdd, vctrl, span, placed = setup(folder)
    count = [0]

    def run(aims):
        count[0] += 1
        flips = [aimed(index, target, aims[target], placed) for index, target in enumerate(edge.TARGETS)]
        readings = edge.timing_run(folder / "timing", f"window{count[0]}", header, netlist, vctrl, vdd, flips)
        return {target: (found["lead"], found["caught"]) for (target, _), found in zip(flips, readings)}

    brackets = window_search(run)
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"span_ns = {span:.4f}")
    for target, (low, high) in brackets.items():
        print(f"arm_window_ps_{target} = {(low + high) / 2 * 1e12:.1f}")
        print(f"arm_window_bracket_ps_{target} = {(high - low) / 2 * 1e12:.1f}")
    for found in placed.values():
        stop = "qa" if found["stop_edge"] == "clk" else "qb"
        print(f"delta_ps_{stop} = {found['delta'] * 1e12:.2f}")
        print(f"stop_path_ps_{stop} = {found['stop_path'] * 1e12:.2f}")


def sweep(folder):
    header, netlist, vdd, vctrl, span, placed = setup(folder)
    reference = ("clkb", edge.FIRST_BASE + REFERENCE_FLIP - placed["clk"]["delay"])
    flips = [reference]
    for target in ("clk", "clkb"):
        for lead in SWEEP_LEADS:
            flips.append(aimed(len(flips), target, lead, placed))
    readings = edge.timing_run(folder / "timing", "sweep", header, netlist, vctrl, vdd, flips)
    rows = errors(readings[1:], readings[0])
    for row, (target, _) in zip(rows, flips[1:]):
        row["target"] = target
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": os.environ.get("SIGNOFF_TEMP"),
              "vctrl": vctrl, "span_ns": span, "reference_code": readings[0]["code"], "rows": rows}
    (folder / "sweep.json").write_text(json.dumps(record, indent=1))
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"span_ns = {span:.4f}")
    for target in ("clk", "clkb"):
        picked = worst([row for row in rows if row["target"] == target])
        if picked["error"] is None:
            print(f"error: a flip {picked['lead'] * 1e12:.0f} ps ahead of a {target} edge had no stop", file=sys.stderr)
            sys.exit(1)
        print(f"worst_code_error_lsb_{target} = {abs(picked['error']):.3f}")
        print(f"worst_lead_ps_{target} = {picked['lead'] * 1e12:.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("window", "sweep"):
        sys.exit("usage: edge_sweep.py window|sweep")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        before = simulation.simulations_cpu_seconds()
        (window if argv[1] == "window" else sweep)(folder)
    except (simulation.SimulationError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_s = {simulation.simulations_cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
