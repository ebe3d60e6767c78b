import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROW = "mismatch_spread"
LSB_PS = 500.0


class RecordError(RuntimeError):
    pass


# STATISTICS

def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, at least 2 are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# READING A SPREAD RUN

def figure(log_text, name, source):
    """The one value that a sample's log prints under name."""
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log_text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise RecordError(f"{source} prints {name} {len(matches)} times, not once")
    try:
        return float(matches[0])
    except ValueError:
        raise RecordError(f"{source} prints a garbled {name}: {matches[0]}")


def samples(bench_folder):
    """code_lsb and flip_ps of every sample folder of the spread bench, run as a command (command.log)
    or as a plain deck (run.log)."""
    folder = pathlib.Path(bench_folder)
    logs = sorted(folder.glob("*_sample_*/command.log")) or sorted(folder.glob("*_sample_*/run.log"))
    if not logs:
        raise RecordError(f"no sample logs under {bench_folder}")
    codes = [figure(log.read_text(), "code_lsb", log) for log in logs]
    flips = [figure(log.read_text(), "flip_ps", log) for log in logs]
    return codes, flips


def chain_samples(bench_folder):
    """inl_ps, span_ns, the trimmed vctrl and clear_ns of every sample folder of the chain bench."""
    logs = sorted(pathlib.Path(bench_folder).glob("*_sample_*/command.log"))
    if not logs:
        raise RecordError(f"no sample logs under {bench_folder}")
    return [tuple(figure(log.read_text(), name, log) for name in ("inl_ps", "span_ns", "vctrl_v", "clear_ns"))
            for log in logs]


def signoff_figure(values_csv):
    """signoff's own line for the spread row: its value and where it was taken."""
    with open(values_csv, newline="") as handle:
        rows = [record for record in csv.DictReader(handle) if record.get("row") == ROW]
    if len(rows) != 1:
        raise RecordError(f"{values_csv} holds {len(rows)} {ROW} lines, not one")
    try:
        return float(rows[0]["value"]), rows[0]["where"], rows[0]["netlist"]
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"unreadable {ROW} line in {values_csv}: {rows[0]}")


# RECORD

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"{head} with uncommitted changes" if dirty else head


def record(codes, flips, signoff, command):
    if len(codes) != len(flips):
        raise RecordError(f"{len(codes)} codes but {len(flips)} flip times")
    code_mean, code_sigma = mean_sigma(codes)
    flip_mean, flip_sigma = mean_sigma(flips)
    value, where, netlist = signoff
    lines = [
        "# Mid-scale spread under mismatch",
        "",
        f"Made by `{command}` on revision {revision()}, {netlist} netlists.",
        f"Spread testbench at level 1024 and tt, {len(codes)} mismatch samples, each with its own seed.",
        f"signoff's mismatch_spread figure for the run is {value:.3f} LSB ({where}).",
        "",
        "| Figure | Mean | Sigma | Sigma (LSB) |",
        "|---|---|---|---|",
        f"| code_lsb | {code_mean:.3f} | {code_sigma:.3f} | {code_sigma:.3f} |",
        f"| flip_ps | {flip_mean:.1f} | {flip_sigma:.1f} | {flip_sigma / LSB_PS:.3f} |",
        "",
    ]
    return "\n".join(lines)


def chain_netlist(run):
    """signoff keeps a drawn cell's extracted netlist as CELL.spice and a schematic as CELL.schematic.spice."""
    folder = pathlib.Path(run) / "netlists"
    if (folder / "delay_chain.spice").is_file():
        return "extracted chain and schematic neighbouring"
    if (folder / "delay_chain.schematic.spice").is_file():
        return "schematic"
    raise RecordError(f"no delay_chain netlist under {folder}")


def chain_record(samples, netlist, command):
    inl = [sample[0] for sample in samples]
    span = [sample[1] for sample in samples]
    clear = [sample[3] for sample in samples]
    trims = sorted({sample[2] for sample in samples})
    if len(trims) != 1:
        raise RecordError(f"the samples ran at {len(trims)} values of vctrl, not at the nominal one")
    inl_mean, inl_sigma = mean_sigma(inl)
    span_mean, span_sigma = mean_sigma(span)
    lines = [
        "# Delay chain under mismatch",
        "",
        f"Made by `{command}` on revision {revision()}, {netlist} netlists.",
        f"Chain testbench at tt, {len(samples)} mismatch samples, each at the vctrl that the trim search",
        f"finds on the nominal chain ({trims[0]:.4f} V), as the shared DLL will set it.",
        "",
        "| Figure | Mean | Sigma | Worst |",
        "|---|---|---|---|",
        f"| integral error (ps) | {inl_mean:.1f} | {inl_sigma:.1f} | {max(inl):.1f} |",
        f"| span (ns) | {span_mean:.4f} | {span_sigma:.4f} | {min(span):.4f} to {max(span):.4f} |",
        f"| clearing after start falls (ns) | {mean_sigma(clear)[0]:.2f} | {mean_sigma(clear)[1]:.2f} | {max(clear):.2f} |",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff's folder of the run, holding spec/values.csv")
    parser.add_argument("output", help="record file to write")
    parser.add_argument("--command", default="make mismatch")
    parser.add_argument("--bench", choices=("spread", "chain"), default="spread")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    try:
        if args.bench == "chain":
            text = chain_record(chain_samples(run / "spec/chain"), chain_netlist(run), args.command)
        else:
            codes, flips = samples(run / "spec/spread")
            text = record(codes, flips, signoff_figure(run / "spec/values.csv"), args.command)
    except (OSError, RecordError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
