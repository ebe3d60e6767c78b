import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import column_model  # noqa: E402
import staircase as staircase_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)_levels_(?P<levels>\d+(?:_\d+)*)(?:_temp_(?P<temp>-?[0-9.]+))?$")
SIZE = (5.0, 3.0)
DPI = 110


class RecordError(RuntimeError):
    pass


# RECORDED RUNS

def staircase(spec):
    """(corner, level, transistor code, model code) of every level that the staircase runs under
    spec/staircase printed. Each run must print exactly the levels that its folder's name holds."""
    rows = []
    for folder in sorted((spec / "staircase").glob("*")):
        match = RUN_FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        try:
            text = (folder / "command.log").read_text()
            found = staircase_bench.points(text)
        except (OSError, ValueError) as failure:
            raise RecordError(f"cannot read the staircase run {folder}: {failure}") from None
        levels = [int(level) for level in match["levels"].split("_")]
        if sorted(level for level, _, _ in found) != sorted(levels):
            raise RecordError(f"{folder} printed {len(found)} levels, its name holds {len(levels)}")
        rows += [(match["corner"], float(level), float(transistors), float(model)) for level, transistors, model in found]
    if not rows:
        raise RecordError(f"no staircase runs under {spec}")
    return rows


def model_record(spec, corner):
    folder = spec / "model" / corner
    try:
        record = json.loads((folder / "model.json").read_text())
        parameters = json.loads((folder / "parameters.json").read_text())
    except (OSError, json.JSONDecodeError) as failure:
        raise RecordError(f"cannot read the model testbench's record in {folder}: {failure}") from None
    return record, parameters


# PLOTS

def plot_staircase(rows, path):
    figure, axes = plt.subplots(figsize=SIZE)
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    for corner in CORNERS:
        picked = sorted(row for row in rows if row[0] == corner)
        if not picked:
            continue
        levels = np.array([row[1] for row in picked])
        axes.plot(levels, [row[2] - row[1] for row in picked], markers[corner] + "-", label=f"{corner}, transistors",
                  markersize=4)
        axes.plot(levels, [row[3] - row[1] for row in picked], markers[corner], fillstyle="none",
                  label=f"{corner}, model", markersize=8)
    axes.set_xlabel("level (LSB)")
    axes.set_ylabel("code - level (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_spectrum(record, path):
    codes = np.array(record["codes"], dtype=float)
    power = column_model.power_spectrum(codes)
    frequency = np.arange(len(power)) / (len(codes) * column_model.ROW_US * 1e-6) / 1e3
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / power.max()), linewidth=0.6)
    figures = record["figures"]
    axes.set_title(f"{record['corner']}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB",
                   fontsize=8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB, Blackman-Harris)")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_linearity(record, path):
    inl = np.array(record["inl"])
    dnl = np.array(record["dnl"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    top.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"{record['corner']}, model with one drawn column of stage mismatch", fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, path)


def plot_taps(parameters_by_corner, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, parameters in parameters_by_corner.items():
        taps = np.array(parameters["taps_ns"])
        ideal = taps[-1] * np.arange(1, len(taps) + 1) / len(taps)
        axes.plot(np.arange(1, len(taps) + 1), (taps - ideal) * 1e3, "o-", markersize=3,
                  label=f"{corner}, tap 16 at {taps[-1]:.3f} ns")
    axes.set_xlabel("tap")
    axes.set_ylabel("tap time - straight line (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from the model and staircase testbench runs")
    parser.add_argument("spec", type=pathlib.Path, help="a spec folder of signoff run or signoff sim")
    parser.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args(argv[1:])
    try:
        rows = staircase(arguments.spec)
        records = {corner: model_record(arguments.spec, corner) for corner in CORNERS}
    except RecordError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_staircase(rows, arguments.out / "staircase.png")
    plot_spectrum(records["tt"][0], arguments.out / "sndr_spectrum.png")
    plot_linearity(records["tt"][0], arguments.out / "model_linearity.png")
    plot_taps({corner: record[1] for corner, record in records.items()}, arguments.out / "chain_taps.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
