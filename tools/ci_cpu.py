import argparse
import json
import pathlib
import re
import sys

BENCH_CPU = re.compile(r"^bench_cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
ALONE_CHECKS_SKIPPED = ("spec", "faults")  # their simulations are counted run by run


class CostError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{where} gives {text!r} as its CPU") from None
    if not value >= 0:
        raise CostError(f"{where} gives {text!r} as its CPU")
    return value


def run_cpu(folder):
    """CPU seconds of one bench run: a command's own bench_cpu_s, or the analysis time that a plain
    deck printed last (ngspice's running total)."""
    command = folder / "command.log"
    if command.is_file():
        found = BENCH_CPU.findall(command.read_text())
        if len(found) != 1:
            raise CostError(f"{command} gives {len(found)} bench_cpu_s lines, not one")
        return number(found[0], command)
    log = folder / "run.log"
    if log.is_file():
        found = ANALYSIS.findall(log.read_text())
        if not found:
            raise CostError(f"{log} gives no analysis time")
        return number(found[-1], log)
    raise CostError(f"{folder} holds neither command.log nor run.log")


def bench_runs(signoff_folder):
    """{(configuration, part, bench): [CPU of each run]} from the run folders of `signoff run`. A
    fault's rerun is its own part."""
    signoff_folder = pathlib.Path(signoff_folder)
    runs = {}
    for spec in sorted(signoff_folder.glob("**/spec")):
        if not spec.is_dir():
            continue
        relative = spec.relative_to(signoff_folder).parts
        configuration = relative[0] if len(relative) > 1 else signoff_folder.name
        part = f"fault {relative[relative.index('faults') + 1]}" if "faults" in relative else "rows"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            folders = sorted(path for path in bench.iterdir() if path.is_dir())
            if not folders:
                raise CostError(f"{bench} holds no run")
            runs[(configuration, part, bench.name)] = [run_cpu(folder) for folder in folders]
    if not runs:
        raise CostError(f"{signoff_folder} holds no bench run")
    return runs


def alone_seconds(signoff_folder):
    """Wall seconds of the checks that are not bench runs (DRC, LVS, extraction and so on), from each
    configuration's report, since they run one at a time."""
    reports = sorted(pathlib.Path(signoff_folder).glob("*/report.json"))
    if not reports:
        raise CostError(f"{signoff_folder} holds no report.json")
    total = 0.0
    for report in reports:
        try:
            checks = json.loads(report.read_text())["checks"]
            total += sum(float(check["seconds"]) for name, check in checks.items() if name not in ALONE_CHECKS_SKIPPED)
        except (ValueError, KeyError, TypeError, AttributeError):
            raise CostError(f"{report} is not a readable report") from None
    return total


def table(signoff_folder, cores=2):
    runs = bench_runs(signoff_folder)
    lines = ["| Configuration | Part | Bench | Runs | CPU a run (s) | Lowest to highest (s) | CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for (configuration, part, bench), cpus in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(cpus)
        lines.append(f"| {configuration} | {part} | {bench} | {len(cpus)} | {sum(cpus) / len(cpus):.1f} | "
                     f"{min(cpus):.1f} to {max(cpus):.1f} | {sum(cpus):.0f} |")
    alone = alone_seconds(signoff_folder)
    lines += ["", f"bench_cpu_total_s = {total:.0f}", f"alone_checks_s = {alone:.0f}",
              f"estimate_{cores}_cores_s = {total / cores + alone:.0f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU of every bench run of a signoff run")
    parser.add_argument("signoff_folder", nargs="?", default="build/signoff")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.signoff_folder, arguments.cores))
    except (CostError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
