import concurrent.futures
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402

column_model = model.column_model
measure = model.measure
simulation = model.simulation
trim = model.trim

COLUMN_DECK = "benches/column.sp"
LEVELS = re.compile(r"^\s*\d+(\s+\d+)*\s*$")
POINT = "level {level}: transistors {transistors}, model {model}"
# The corner's run sets the CI's critical path: its 16 rows one after another took about seven
# minutes each at ss_cold on a loaded eight-core machine, two hours with the model's block runs.
ROWS_AT_ONCE = 2
POINT_LINE = re.compile(r"^level (\d+): transistors (-?\d+), model (-?\d+)$")


def levels_from(text):
    """The staircase's levels in LSB from the run's string parameter, in the order given."""
    if text is None or not LEVELS.match(text):
        raise ValueError(f"the staircase levels read {text!r}, not a list of whole LSB")
    levels = [int(word) for word in text.split()]
    if len(set(levels)) != len(levels):
        raise ValueError(f"the staircase levels {text!r} repeat a level")
    return levels


def points(text):
    """(level, transistor code, model code) of every level line that a staircase run printed. A line
    that starts like a level line and does not read as one fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith("level "):
            continue
        match = POINT_LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled staircase line: {line!r}")
        found.append(tuple(int(value) for value in match.groups()))
    return found


def without_levels(header):
    """The corner's header less its line for the string parameter levels, which ngspice cannot read
    as a number."""
    return re.sub(r"^\.param\s+levels\s*=.*\n?", "", header, flags=re.MULTILINE)


def model_code(column, level):
    return int(column_model.convert(column, float(level))[0])


def transistor_code(folder, header, netlist, vctrl, level):
    """The column testbench's row at this level and at the run's vctrl."""
    _, row = simulation.run_deck(folder, COLUMN_DECK, header, netlist, {"vctrl_set": f"{vctrl:.6f}", "level": level})
    code = simulation.figure(simulation.figures("\n".join(row)), "code_lsb")
    if code is None:
        raise simulation.SimulationError(f"the row at level {level} printed no code")
    return int(code)


def convert(levels, row, build, workers=None):
    """Builds the model and converts every level, the model build first and the rows after it,
    at most ROWS_AT_ONCE at a time. Yields (level, transistor code, model code) in the order of
    levels. A failed row stops the rows not yet started, yields the levels that ran, then raises."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers or ROWS_AT_ONCE)
    try:
        column = pool.submit(build)
        rows = [(level, pool.submit(row, level)) for level in levels]
        column = column.result()
        failure = None
        for level, future in rows:
            try:
                transistors = future.result()
            except Exception as found:  # noqa: BLE001 (kept and raised once the rows that ran are out)
                failure = failure or found
                pool.shutdown(wait=True, cancel_futures=True)
                continue
            yield level, transistors, model_code(column, level)
        if failure:
            raise failure
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main():
    folder, header, netlist = simulation.bench_inputs()
    header = without_levels(header)
    vdd = float(os.environ["SIGNOFF_VDD"])

    print("bench: column rows on transistors at one trimmed vctrl beside the noiseless error model "
          "that the model testbench builds (front-end runs at 0, 1024 and 2047 LSB, arm window search)")
    try:
        levels = levels_from(os.environ.get("SIGNOFF_LEVELS"))
        vctrl, span = trim.trim(folder / "trim", header, netlist)
        print(f"vctrl_v = {vctrl:.6f}")
        print(f"trim_span_ns = {span:.4f}", flush=True)

        def build():
            trips, stops = model.block_runs(folder / "blocks", header, netlist, vctrl, vdd)
            return column_model.column_from(model.parameters(trips, stops, 0.0))

        def row(level):
            return transistor_code(folder / f"level_{level}", header, netlist, vctrl, level)

        for level, transistors, code in convert(levels, row, build):
            print(POINT.format(level=level, transistors=transistors, model=code))
            print(f"agreement_lsb = {abs(code - transistors)}", flush=True)
    except (simulation.SimulationError, measure.MeasurementError, column_model.ParameterError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"trim_cpu_s = {simulation.cpu_under(folder / 'trim'):.1f}")
    print(f"model_blocks_cpu_s = {simulation.cpu_under(folder / 'blocks'):.1f}")
    print(f"rows_cpu_s = {sum(simulation.cpu_under(folder / f'level_{level}') for level in levels):.1f}")
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
