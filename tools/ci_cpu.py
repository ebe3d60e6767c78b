import argparse
import json
import pathlib
import re
import sys

BENCH_CPU = re.compile(r"^bench_cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
MODEL_BLOCKS_CPU = re.compile(r"^model_blocks_cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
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
    """CPU seconds of one bench run and of its model block runs, from the bench_cpu_s and
    model_blocks_cpu_s that the command printed (getrusage of the command and its simulations)."""
    command = folder / "command.log"
    if not command.is_file():
        raise CostError(f"{folder} holds no command.log, so no CPU of its own")
    text = command.read_text()
    found = BENCH_CPU.findall(text)
    if len(found) != 1:
        raise CostError(f"{command} gives {len(found)} bench_cpu_s lines, not one")
    blocks = MODEL_BLOCKS_CPU.findall(text)
    if len(blocks) > 1:
        raise CostError(f"{command} gives {len(blocks)} model_blocks_cpu_s lines")
    cpu = number(found[0], command)
    model_blocks = number(blocks[0], command) if blocks else 0.0
    if model_blocks > cpu:
        raise CostError(f"{command} gives more CPU to its model block runs than to the whole run")
    return cpu, model_blocks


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


def table(signoff_folder, scale=None, cores=2):
    """Each bench's CPU, with its model block runs apart, and the sum. Given scale, the ratio of a
    column row's CPU on a loaded two-core machine to its CPU in this run, it also gives the wall time
    that the run would take on two cores."""
    runs = bench_runs(signoff_folder)
    lines = ["| Configuration | Part | Bench | Runs | CPU a run (s) | Lowest to highest (s) | CPU (s) | Model block runs (s) |",
             "|---|---|---|---|---|---|---|---|"]
    total = blocks_total = 0.0
    for (configuration, part, bench), found in sorted(runs.items(), key=lambda item: -sum(cpu for cpu, _ in item[1])):
        cpus = [cpu for cpu, _ in found]
        blocks = sum(model_blocks for _, model_blocks in found)
        total += sum(cpus)
        blocks_total += blocks
        lines.append(f"| {configuration} | {part} | {bench} | {len(cpus)} | {sum(cpus) / len(cpus):.1f} | "
                     f"{min(cpus):.1f} to {max(cpus):.1f} | {sum(cpus):.0f} | {blocks:.0f} |")
    alone = alone_seconds(signoff_folder)
    lines += ["", f"bench_cpu_total_s = {total:.0f}", f"model_blocks_cpu_total_s = {blocks_total:.0f}",
              f"alone_checks_s = {alone:.0f}"]
    if scale is not None:
        if not scale > 0:
            raise CostError(f"a scale of {scale} makes no two-core figure")
        lines.append(f"estimate_{cores}_cores_s = {total * scale / cores + alone:.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU of every bench run of a signoff run")
    parser.add_argument("signoff_folder", nargs="?", default="build/signoff")
    parser.add_argument("--scale", type=float, help="a column row's CPU beside one other run on two cores over its "
                        "CPU inside this run")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.signoff_folder, arguments.scale))
    except (CostError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
