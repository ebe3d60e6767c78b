import os
import pathlib
import resource
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import logic_vectors  # noqa: E402

RTL = ROOT / "rtl/column_logic.sv"
CHECKING_BENCH = ROOT / "benches/logic/column_logic_tb.sv"
RESET_BENCH = ROOT / "benches/logic/column_logic_reset_tb.sv"

COUNT = re.compile(r"^(cases|failures|checks|unknown_outputs) = (\d+)$")
FAILED_CASE = re.compile(r"^FAIL case (\d+) (\S+):(.+)$")
UNKNOWN = re.compile(r"^UNKNOWN at \d+ ps: .*[xz].*$")


class BenchError(RuntimeError):
    pass


# SIMULATOR OUTPUT

def counts(text, names, listed):
    """The final counts and the listed lines of a testbench's output. Every line must be one or
    the other, and each count must appear exactly once."""
    found = {}
    lines = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = COUNT.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
        elif listed.match(line):
            lines.append(line)
        else:
            raise BenchError(f"unparsed simulator line: {line}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return found, lines


def checking_result(text, rows):
    """Failures, case count and failing case lines of the self-checking testbench for the given
    vector rows."""
    found, lines = counts(text, ("cases", "failures"), FAILED_CASE)
    if found["cases"] != len(rows):
        raise BenchError(f"the testbench ran {found['cases']} cases of {len(rows)}")
    if found["failures"] != len(lines):
        raise BenchError(f"{found['failures']} failures counted but {len(lines)} listed")
    for line in lines:
        number, label = FAILED_CASE.match(line).group(1, 2)
        if not 1 <= int(number) <= len(rows) or rows[int(number) - 1].label != label:
            raise BenchError(f"a failing case that is not in the vectors: {line}")
    return found["failures"], found["cases"], lines


def reset_result(text):
    """Unknown output bits, check count and unknown lines of the reset test."""
    found, lines = counts(text, ("checks", "unknown_outputs"), UNKNOWN)
    if found["checks"] == 0:
        raise BenchError("the reset test made no checks")
    if found["unknown_outputs"] < len(lines):
        raise BenchError(f"{len(lines)} unknown checks listed but {found['unknown_outputs']} bits counted")
    if lines and found["unknown_outputs"] == 0:
        raise BenchError("unknown checks listed with no unknown bit counted")
    return found["unknown_outputs"], found["checks"], lines


# ICARUS

def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}: {done.stderr.strip() or done.stdout.strip()}")
    if done.stderr.strip():
        raise BenchError(f"{command[0]} wrote to stderr: {done.stderr.strip()}")
    return done.stdout


def simulate(bench, folder, arguments=()):
    image = folder / (bench.stem + ".vvp")
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)], folder)
    return run(["vvp", "-n", str(image), *arguments], folder)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    vectors = folder / "logic_vectors.txt"
    logic_vectors.write(logic_vectors.all_rows(), vectors)
    rows = logic_vectors.read(vectors)

    failures, cases, failed = checking_result(simulate(CHECKING_BENCH, folder, [f"+vectors={vectors}"]), rows)
    unknown, checks, unknown_lines = reset_result(simulate(RESET_BENCH, folder))

    print(f"logic: {RTL.relative_to(ROOT)} in Icarus, {cases} rows from the error model (ideal chain), "
          f"reset test with {checks} checks")
    for line in failed + unknown_lines:
        print(line)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic_vectors.VectorError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
