import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import clock
import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SPAN_NS = 8.0  # half a CNT_CLK period across the 16 stages
TRIM_STEPS = 5
FIRST_GUESSES = (0.62, 0.80)  # V, two points on either side of every corner's value
VCTRL_LIMITS = (0.45, 1.32)
SLOW_STEP = 0.08  # V, taken up when tap 16 never rose in the window
MIN_CHORD = 0.004  # V
STOP_FRACTION = 0.9  # of vddl, on tap 16, well past the half-supply crossing that is measured

LEAF_CELLS = ("sampler", "comparator", "downshifter", "delay_chain", "tap_latches")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


# FIGURES FROM A RUN

def figures(text):
    """Every 'name = value' line of an ngspice log, as floats (or None for 'none')."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if value == "none":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def figure(found, name):
    if name not in found:
        raise SimulationError(f"the run printed no {name}")
    return found[name]


# RUNNING NGSPICE

def bench_cpu_seconds():
    """CPU of this command and every simulation that it has run, for the bench's cost."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def nominal(header):
    """The corner's header with every mismatch library section replaced by its nominal one."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", header, flags=re.MULTILINE)


def spiceinit(folder):
    osdi = KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(Error|error)\b|mismatched XSPICE/co-simulator|XSPICE time is behind vtime", flags=re.MULTILINE)


def expand(text, root=ROOT, depth=0):
    """The deck with every .include of a project file written out in place, so that $ROOT inside
    an included file (a d_cosim sim_args path) is substituted too."""
    if depth > 8:
        raise SimulationError("project .include files nest too deep")

    def inline(match):
        path = match.group(1).strip("'\"")
        if pathlib.Path(path).is_absolute() or not (root / path).is_file():
            return match.group(0)
        return expand((root / path).read_text(), root, depth + 1).rstrip("\n")

    return INCLUDE.sub(inline, text).replace("$ROOT", str(root))


def simulate(folder, name, text):
    """Runs one deck in folder and returns its log. A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(expand(text))
    try:
        clock.prepare(folder, deck.read_text())
    except clock.ClockError as failure:
        raise SimulationError(str(failure)) from None
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log


def absent(netlist_text, names=LEAF_CELLS):
    """Cells that the netlist does not define. A configuration that lists one block alone leaves its
    neighbours to their schematics."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, flags=re.MULTILINE | re.IGNORECASE))
    return [name for name in names if name not in defined]


def assemble(title, header, netlist, body, params):
    """A runnable deck: title, corner header, cells, kit cells, parameters, then the deck's own lines."""
    lines = [title, header.rstrip(), f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'cells' / name}.sp" for name in absent(pathlib.Path(netlist).read_text())]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(body)
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A plain deck without its title line."""
    return pathlib.Path(path).read_text().split("\n", 1)[1]


# VCTRL SEARCH

def secant(v_old, span_old, v_new, span_new, target=SPAN_NS):
    """Next vctrl from two spans, on the logarithm of the span, which is near linear in vctrl.
    The chord runs from the newest point, so the step stays on the side of the newest span."""
    slope = (math.log(span_new) - math.log(span_old)) / (v_new - v_old)
    if slope >= 0:
        raise SimulationError("the span did not fall as vctrl rose")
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
        raise SimulationError(f"the chain never spanned its window at vctrl = {v_last:.4f} V")
    return v_last, span_last


def halted(body):
    """The chain testbench's lines with a stop once tap 16 has risen after the power-up. Up to the
    stop the run is the chain testbench's own, step for step."""
    lines = body.split("\n")
    runs = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, flags=re.IGNORECASE)]
    if len(runs) != 1:
        raise SimulationError(f"the chain testbench holds {len(runs)} tran lines, not one")
    # Every condition must hold. tap16 can still be high from the power-up when the chain input rises
    # (slow corners at a low vctrl), and then the span reads as too slow.
    stop = [f"let tap16_high = {STOP_FRACTION} * vddl",
            f"stop when time gt {measure.CHAIN_FROM * 1e9:g}n when v(xchain.rstop) gt $&tap16_high"
            " when v(tap16) gt $&tap16_high"]
    return "\n".join(lines[:runs[0]] + stop + lines[runs[0]:])


def trim(folder, header, netlist):
    """Searches vctrl for an 8 ns span on the nominal chain in the chain testbench, at the corner."""
    body = halted(deck_body(ROOT / "benches/chain.sp"))
    title = "Chain span at one vctrl"
    count = [0]

    def span_at(v):
        count[0] += 1
        deck = assemble(title, nominal(header), netlist, body, {"vctrl_set": f"{v:.6f}"})
        (folder / "chain_row.txt").unlink(missing_ok=True)
        simulate(folder, f"trim{count[0]}", deck)
        try:
            return measure.trim_run(folder)
        except measure.MeasurementError as failure:
            raise SimulationError(str(failure)) from None

    return search(span_at)


# ROW WITH THE TRIMMED CHAIN

MEASUREMENTS = {"column.sp": measure.column_run, "chain.sp": measure.chain_run}  # decks that leave their arithmetic to measure.py


def measured(deck, folder):
    """The figures that measure.py computes from the vectors that the deck wrote in folder."""
    run = MEASUREMENTS.get(pathlib.Path(deck).name)
    return measure.lines(run(folder)) if run else []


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
        deck = assemble(pathlib.Path(argv[1]).read_text().split("\n", 1)[0], header, netlist,
                        deck_body(ROOT / argv[1]), params)
        log = simulate(folder, "run", deck)
        row = measured(argv[1], folder)
    except (SimulationError, measure.MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"vctrl_v = {vctrl:.6f}")
    print(f"trim_span_ns = {span:.4f}")
    for line in log.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    print("\n".join(row))
    print(f"bench_cpu_s = {bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
