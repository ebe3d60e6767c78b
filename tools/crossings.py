import csv
import pathlib
import re
import sys
import tomllib

from mismatch_record import revision

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/column_adc.limits.toml"
CROSSINGS = ROOT / "studies/crossings.toml"


def limits(path=LIMITS):
    """Row name to (about, min, max, unit) from the locked limits."""
    rows = {}
    for spec in tomllib.loads(pathlib.Path(path).read_text())["spec"]:
        if "corners" in spec:
            continue  # rows of the typical corner alone repeat a row of every corner
        rows[spec["name"]] = (spec["about"], spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


def values(folder):
    """Every judged value of one signoff sim run, as (row, corner, where, value, netlist)."""
    path = pathlib.Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"no values in {folder}")
    found = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"unreadable value in {path}: {record}")
            where = record["where"]
            found.append((record["row"], where.split()[0], where, value, record["netlist"]))
    if not found:
        raise SystemExit(f"no values in {path}")
    return found


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures_of_rows(path=LIMITS):
    """Row name by its figure, for the rows of every corner."""
    return {spec["figure"]: spec["name"] for spec in tomllib.loads(pathlib.Path(path).read_text())["spec"]
            if "corners" not in spec}


def command_values(folder, corners, path=LIMITS):
    """The values that command benches printed in each run, as (row, corner, where, value, netlist), and
    the runs that failed. signoff leaves a row out of values.csv when any of its runs failed, so the
    runs that did give a value are read here."""
    rows = figures_of_rows(path)
    found, failed = [], []
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        matches = [corner for corner in corners if where == corner or where.startswith(corner + "_")]
        if not matches:
            raise SystemExit(f"{log} belongs to no crossing")
        corner = max(matches, key=len)
        text = log.read_text()
        if re.search(r"^error:", text, flags=re.MULTILINE):
            failed.append(f"{bench} {where}")
            continue
        for line in text.splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match or f"{bench}.{match[1]}" not in rows:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise SystemExit(f"unreadable value in {log}: {line.strip()}")
            found.append((rows[f"{bench}.{match[1]}"], corner, where, value, ""))
    return found, failed


def worst(samples, low, high):
    """The value furthest past its bound: the lowest against a minimum, the highest against a maximum."""
    if high is not None:
        return max(samples)
    if low is not None:
        return min(samples)
    raise ValueError("a row with no bound")


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(records, rows, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in dict.fromkeys(record[0] for record in records if record[0] in rows):
        about, low, high, unit = rows[name]
        bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
        cells = []
        for corner in corners:
            samples = [record[3] for record in records if record[0] == name and record[1] == corner]
            if not samples:
                cells.append("not run")
                continue
            value = worst(samples, low, high)
            cells.append(f"{value:.3g}" if meets(value, low, high) else f"**{value:.3g} (missed)**")
        lines.append(f"| {about} | {bound} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def netlists(folders):
    """signoff keeps a drawn cell's extracted netlist as CELL.spice beside the schematics' CELL.schematic.spice."""
    drawn = sorted({path.name[:-len(".spice")] for folder in folders
                    for path in (pathlib.Path(folder) / "netlists").glob("*.spice")
                    if not path.name.endswith(".schematic.spice")})
    if not drawn:
        return "the schematic netlists"
    return f"the extracted netlist of {', '.join(drawn)} and the other blocks' schematics"


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: crossings.py OUTPUT RUN_FOLDER...")
    corners = [corner["name"] for corner in tomllib.loads(CROSSINGS.read_text())["corner"]]
    records, failed = [record for folder in argv[2:] for record in values(folder)], []
    for folder in argv[2:]:
        found, lost = command_values(folder, corners)
        records += found
        failed += lost
    text = "\n\n".join([
        "# Corner crossings",
        "The column's blocks at the crossings that the specification's ranges allow, beyond the three "
        "corners that CI runs. Each cell is the worst value of the row at that crossing.",
        "| Crossing | Process | Supplies | Temperature | Passives |\n|---|---|---|---|---|\n" + "\n".join(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} V and {corner['params']['vddl']} V "
            f"| {corner['temp']} C | {corner['res']} |"
            for corner in tomllib.loads(CROSSINGS.read_text())["corner"]),
        table(records, limits(), corners),
        f"Made by `make crossings` on revision {revision()}, from `signoff sim studies/crossings.toml` "
        f"on {netlists(argv[2:])}. The column testbench runs levels 48 and 1840 only.",
    ] + ([f"Runs that failed and gave no value: {', '.join(failed)}."] if failed else []))
    pathlib.Path(argv[1]).write_text(text + "\n")


if __name__ == "__main__":
    main(sys.argv)
