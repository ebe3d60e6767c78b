import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CONVERSIONS = (("rst", "tcross_rst", measure.RESET_START), ("sig", "tcross_sig", measure.SIGNAL_START))
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.]+)", re.MULTILINE)


def row_events(row, settings):
    """Flip, chain start, tap 16 and stop times of both conversions of a column row, in s, and the
    row's output code."""
    time, t0 = row["time"], settings["t0"]
    half_logic, half_analog = settings["vddl"] / 2, settings["vdd"] / 2
    stops = row["v(qa)"] + row["v(qb)"]
    events = {}
    for name, crossing, count_start in CONVERSIONS:
        after = t0 + settings[crossing] - 24e-9  # the ramp's start after its dip
        events[f"flip_{name}"] = measure.need_crossing(time, row["v(out)"], half_analog, after, "rise", f"out ({name})")
        events[f"start_{name}"] = measure.need_crossing(time, row["v(start)"], half_logic, after, "rise", f"start ({name})")
        events[f"tap16_{name}"] = measure.need_crossing(time, row["v(xcol.tap16)"], half_logic, after, "rise", f"tap 16 ({name})")
        events[f"stop_{name}"] = measure.need_crossing(time, stops, half_logic, t0 + count_start, "rise", f"qa + qb ({name})")
    read = t0 + measure.OUTPUT_READ
    code = sum(int(measure.value_at(time, row[f"v(d{bit})"], read) > half_logic) << bit for bit in range(measure.BITS))
    return events, code


def run_events(folder):
    folder = pathlib.Path(folder)
    path = folder / "column_settings.txt"
    values = measure.read_values(path)
    settings = {name: measure.need(values, name, path) for name in ("t0", "vdd", "vddl", "tcross_rst", "tcross_sig")}
    return row_events(measure.read_table(folder / "column_row.txt"), settings)


def solver_cost(log_text):
    """Time points and analysis seconds that ngspice printed for the row."""
    points, seconds = POINTS.search(log_text), ANALYSIS.search(log_text)
    if not points or not seconds:
        raise measure.MeasurementError("the log gives no time points or analysis time")
    return int(points[1]), float(seconds[1])


def compare(reference, other):
    """Largest event difference from the reference in s, with the event's name, and whether the codes
    agree."""
    (reference_events, reference_code), (events, code) = reference, other
    if set(events) != set(reference_events):
        raise measure.MeasurementError("the rows measured different events")
    name = max(events, key=lambda event: abs(events[event] - reference_events[event]))
    return abs(events[name] - reference_events[name]), name, code == reference_code


def table(reference_folder, folders):
    reference = run_events(reference_folder)
    lines = ["| Run | Points | Analysis (s) | Largest difference (ps) | Event | Same code |",
             "|---|---|---|---|---|---|"]
    for folder in [reference_folder] + list(folders):
        folder = pathlib.Path(folder)
        log = folder / "run.log"
        if not log.is_file():
            raise measure.MeasurementError(f"{log} is missing")
        points, seconds = solver_cost(log.read_text())
        difference, name, same = compare(reference, run_events(folder))
        lines.append(f"| {folder.name} | {points:,} | {seconds:.0f} | {difference * 1e12:.1f} | {name} | {'yes' if same else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Column rows at several solver settings against a reference row")
    parser.add_argument("reference")
    parser.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.reference, arguments.runs))
    except measure.MeasurementError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
