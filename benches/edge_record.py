import json
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import simulation  # noqa: E402

ROOT = simulation.ROOT
EDGE_NAMES = {"clk": "CNT_CLK", "clkb": "CNT_CLKb"}
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("edge_record: no git revision")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def runs(folder, name):
    """Run folders of one bench under a signoff --out folder, each with the figures its command printed."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob(f"**/spec/{name}/*/command.log")):
        figures = simulation.figures(log.read_text())
        if not figures:
            raise SystemExit(f"edge_record: {log} holds no figures")
        found[log.parent.name] = (log.parent, figures)
    if not found:
        raise SystemExit(f"edge_record: no {name} runs under {folder}")
    return dict(sorted(found.items(), key=lambda item: order(item[0])))


def order(folder_name):
    """Corners in their usual order, the crossings after them, and samples by number."""
    rank = next((rank for rank, name in enumerate(CORNER_ORDER) if folder_name.startswith(name)), len(CORNER_ORDER))
    digits = "".join(character for character in folder_name.rsplit("_", 1)[-1] if character.isdigit())
    return ("_temp_" in folder_name, rank, int(digits) if digits else 0, folder_name)


def need(figures, name, where):
    if figures.get(name) is None:
        raise SystemExit(f"edge_record: the {where} run printed no {name}")
    return figures[name]


def corner_label(folder_name):
    return folder_name.replace("_temp_", " at ").replace(".0", "") + (" C" if "_temp_" in folder_name else "")


def window_table(found):
    lines = ["| Corner | vctrl (V) | a, CNT_CLK edge (ps) | a, CNT_CLKb edge (ps) | delta, qa stop (ps) "
             "| delta, qb stop (ps) | CPU (s) |", "|---|---|---|---|---|---|---|"]
    for where, (_, figures) in found.items():
        cells = [corner_label(where), f"{need(figures, 'vctrl_v', where):.4f}"]
        for target in ("clk", "clkb"):
            middle = need(figures, f"arm_window_ps_{target}", where)
            half = need(figures, f"arm_window_bracket_ps_{target}", where)
            cells.append(f"{middle:.0f} +/- {half:.0f}")
        for stop in ("qa", "qb"):
            cells.append(f"{need(figures, f'delta_ps_{stop}', where):.0f}")
        cells.append(f"{need(figures, 'cpu_s', where):.0f}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def sweep_table(folder):
    record = json.loads((folder / "sweep.json").read_text())
    lines = [f"vctrl {record['vctrl']:.4f} V, span {record['span_ns']:.3f} ns, reference code {record['reference_code']}.",
             "", "| Edge | Flip ahead of the edge (ps) | Stopped by | Code | Ideal | Error (LSB) |", "|---|---|---|---|---|---|"]
    for row in record["rows"]:
        stopped = EDGE_NAMES[row["stop_edge"]] if row["stop_edge"] else "no stop"
        if row["stop_edge"] and not row["caught"]:
            stopped += ", missed the edge"
        code = "none" if row["code"] is None else str(row["code"])
        error = "none" if row["error"] is None else f"{row['error']:+.2f}"
        lines.append(f"| {EDGE_NAMES[row['target']]} | {row['lead'] * 1e12:.1f} | {stopped} | {code} "
                     f"| {row['ideal']:.2f} | {error} |")
    return lines


def sweep_record(folder):
    windows = runs(folder, "edge_window")
    sweeps = runs(folder, "edge_sweep")
    out = ["# Edge sweep", "",
           f"Made by `make edge-sweep` on revision {revision()}, schematic netlist (estimated wire loads, no "
           "extraction). Each corner first searches vctrl (benches/trim.py) and places the flips from the "
           "down-shifter delay of a short run, as the edge testbench does. Short conversions hold one flip each "
           "(benches/edge_timing.sp), and the logic's code is rebuilt from qa, qb and q<16:1>.", "",
           "## Arm window and delta", "",
           "The arm window a is bisected over 50 to 650 ps ahead of each kind of edge, and the bracket's half "
           "width is given. delta is the stop path (clock edge to stopb) less the chain input delay (start to "
           "the replica's rstop), read from a flip stopped by each clock. Runs: `signoff sim "
           "studies/edge_sweep.toml edge_window` at each corner and crossing.", ""]
    out += window_table(windows)
    out += ["", "## Flip swept across each edge", "",
            "The flip moves from 400 ps ahead of the edge to 100 ps after it in 50 ps steps. The ideal is the "
            "reference conversion's code (flip 4.25 ns after a CNT_CLK edge) moved by the start crossing's own "
            "time, as CDS does in a row. Runs: `signoff sim studies/edge_sweep.toml edge_sweep`."]
    for where, (run, figures) in sweeps.items():
        out += ["", f"### {corner_label(where)}", ""]
        out += sweep_table(run)
        out += ["", f"Worst error: {need(figures, 'worst_code_error_lsb_clk', where):.2f} LSB at the CNT_CLK edge, "
                    f"{need(figures, 'worst_code_error_lsb_clkb', where):.2f} LSB at the CNT_CLKb edge. "
                    f"CPU {need(figures, 'cpu_s', where):.0f} s."]
    return "\n".join(out) + "\n"


def worst_by_edge(samples):
    """The largest code error at each kind of edge over samples given as (name, [clk error, clkb error])."""
    worst = {}
    for name, errors in samples:
        if len(errors) != 2:
            raise ValueError(f"sample {name} gave {len(errors)} code errors, not 2")
        for target, error in zip(("clk", "clkb"), errors):
            if target not in worst or error > worst[target][0]:
                worst[target] = (error, name)
    if not worst:
        raise ValueError("no samples")
    return worst


def netlist_words(folder):
    """signoff keeps a drawn cell's extracted netlist as CELL.spice beside the schematics' CELL.schematic.spice."""
    drawn = sorted(path.name[:-len(".spice")] for path in pathlib.Path(folder).glob("**/netlists/*.spice")
                   if not path.name.endswith(".schematic.spice"))
    if not drawn:
        return "the schematic netlists (estimated wire loads, no extraction)"
    return f"the extracted netlist of {', '.join(sorted(set(drawn)))} (capacitance only) and the other blocks' schematics"


def mismatch_record(folder):
    logs = sorted(pathlib.Path(folder).glob("**/spec/edge/*/command.log"), key=lambda log: order(log.parent.name))
    if not logs:
        raise SystemExit(f"edge_record: no edge runs under {folder}")
    out = ["# Edge codes under mismatch", "",
           f"Made by `make edge-mismatch` on revision {revision()}: `signoff sim signoff/column_adc.toml edge "
           f"--corner tt --samples 24`, on {netlist_words(folder)}. vctrl is searched on "
           "the nominal chain and the row runs on each sample.", "",
           "| Sample | vctrl (V) | Error, CNT_CLK edge (LSB) | Error, CNT_CLKb edge (LSB) | Ahead of CNT_CLK (ps) "
           "| Ahead of CNT_CLKb (ps) | Row CPU (s) |", "|---|---|---|---|---|---|---|"]
    read, failed = [], []
    for log in logs:
        where = log.parent.name
        label = where if "_sample_" in where else f"{where} (nominal)"
        text = log.read_text()
        errors = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("code_error_lsb")]
        if not errors:
            reason = next((line for line in text.splitlines() if line.startswith("error:")), "no figures")
            stalls = [line.split(";")[1].strip() for run_log in sorted(log.parent.glob("**/*.log"))
                      for line in run_log.read_text().splitlines() if "Timestep too small" in line]
            if stalls:
                reason = f"error: ngspice stopped on a too small time step ({stalls[0]})"
            failed.append(where)
            out.append(f"| {label} | failed: {reason.removeprefix('error: ')} | | | | | |")
            continue
        figures = simulation.figures(text)
        if "_sample_" in where:
            read.append((where, errors))
        out.append(f"| {label} | {need(figures, 'vctrl_v', where):.4f} | {errors[0]:.3f} | {errors[1]:.3f} "
                   f"| {need(figures, 'lead_ps_row1', where):.1f} | {need(figures, 'lead_ps_row2', where):.1f} "
                   f"| {need(figures, 'row_cpu_s', where):.0f} |")
    worst = worst_by_edge(read)
    out += ["", f"Worst over the samples that ran: {worst['clk'][0]:.3f} LSB at the CNT_CLK edge ({worst['clk'][1]}), "
                f"{worst['clkb'][0]:.3f} LSB at the CNT_CLKb edge ({worst['clkb'][1]}), against 1 LSB."]
    if failed:
        out += ["", f"Not met: {len(failed)} run(s) failed ({', '.join(failed)}), and a run that fails counts as a "
                    "failure of the row."]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in ("sweep", "mismatch"):
        sys.exit("usage: edge_record.py sweep|mismatch FOLDER")
    folder = pathlib.Path(argv[2])
    sys.stdout.write(sweep_record(folder) if argv[1] == "sweep" else mismatch_record(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
