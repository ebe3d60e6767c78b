import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

import clock
import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LEAF_CELLS = ("sampler", "comparator", "downshifter", "delay_chain", "tap_latches")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


RUNS_CPU = []  # (folder, CPU seconds) of every simulation run by this command
RUNS_LOCK = threading.Lock()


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


def simulations_cpu_seconds():
    """CPU of every simulation that this command has run so far."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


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
    path = folder / f"{name}.log"
    with open(path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with RUNS_LOCK:
        RUNS_CPU.append((folder.resolve(), usage.ru_utime + usage.ru_stime))
    log = path.read_text()
    if process.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log


def cpu_under(folder):
    """CPU seconds of the simulations that this command has run in folder or below it."""
    folder = pathlib.Path(folder).resolve()
    with RUNS_LOCK:
        return sum(cpu for where, cpu in RUNS_CPU if where == folder or folder in where.parents)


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


# DECK MEASUREMENTS

MEASUREMENTS = {"column.sp": measure.column_run, "chain.sp": measure.chain_run, "autozero.sp": measure.autozero_run,
                "stability.sp": measure.stability_run, "noise.sp": measure.noise_run}  # decks that leave their arithmetic to measure.py


def measured(deck, folder):
    """The figures that measure.py computes from the vectors that the deck wrote in folder."""
    run = MEASUREMENTS.get(pathlib.Path(deck).name)
    return measure.lines(run(folder)) if run else []


def run_deck(folder, deck, header, netlist, params, name="run"):
    """One deck of the project, its title line kept, behind the corner's header and cells. Returns
    the log and the lines of figures that measure.py computes from the deck's vectors."""
    text = (ROOT / deck).read_text()
    simulated = assemble(text.split("\n", 1)[0], header, netlist, text.split("\n", 1)[1], params)
    log = simulate(folder, name, simulated)
    return log, measured(deck, folder)


def printed(log):
    """The figure lines of a log, as they stand."""
    return [line.strip() for line in log.splitlines() if FIGURE.match(line)]


# A DECK ALONE

def bench_inputs():
    """The run folder, the corner's header text and the cells' netlist that signoff gives a command."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: simulation.py DECK")
    folder, header, netlist = bench_inputs()

    try:
        log, row = run_deck(folder, argv[1], header, netlist, {})
    except (SimulationError, measure.MeasurementError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print("\n".join(printed(log) + row))
    print(f"bench_cpu_s = {bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
