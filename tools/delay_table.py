#!/usr/bin/env python3
"""Stage delay of the delay chain against vctrl over process, temperature and vddl, written to tables/delay_stage.csv."""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "delay_chain.sp"
TABLE = ROOT / "tables" / "delay_stage.csv"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The trim starts from this table at every corner and crossing, so it spans the specification's
# whole grid rather than the three corners.
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)  # C
SUPPLIES = (1.08, 1.2, 1.32)  # V, vddl
VCTRL = [0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05]
STAGE_DEVICES = ["XMPS1", "XMP1", "XMN1", "XMNS1", "XMPR1", "XMNR1", "XMNBIAS", "XMPBIAS"]
LATCH_INPUT = {"p": "0.3u", "n": "0.15u"}  # tap load of one C2MOS latch input


def stage_lines(text):
    """Device lines of stage 1 and the mirror leg, as drawn in the cell."""
    found = {}
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name in STAGE_DEVICES:
            found[name] = line.split(" $ ")[0]
    missing = [n for n in STAGE_DEVICES if n not in found]
    if missing:
        raise SystemExit(f"delay_table: {CELL} lacks {', '.join(missing)}")
    return found


def stage(found, k, inp, out):
    """Stage k of the test chain, renaming stage 1's nodes."""
    lines = []
    for name in ("XMPS1", "XMP1", "XMN1", "XMNS1", "XMPR1", "XMNR1"):
        line = found[name]
        line = re.sub(r"\bps1\b", f"ps{k}", line)
        line = re.sub(r"\bns1\b", f"ns{k}", line)
        line = re.sub(r"\bx1\b", f"x{k}", line)
        line = re.sub(r"\btap1\b", out, line)
        line = re.sub(r"\brstop\b", inp, line)
        head, rest = line.split(" ", 1)
        lines.append(f"{head}_{k} {rest}")
    lines.append(f"XLP{k} vddl {out} vddl vddl sg13_lv_pmos w={LATCH_INPUT['p']} l=0.13u")
    lines.append(f"XLN{k} 0 {out} 0 0 sg13_lv_nmos w={LATCH_INPUT['n']} l=0.13u")
    return lines


def deck(point, found):
    process, temp, vddl = point
    body = [f"delay stage table at {label(point)}",
            f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
            f".temp {temp}",
            ".options method=gear reltol=1e-4",
            f"Vvddl vddl 0 {vddl}",
            "Vctrl vctrl 0 0.5",
            f"Vin in 0 pwl(0 0 1n 0 1.1n {vddl} 11n {vddl} 11.1n 0)",
            found["XMNBIAS"].replace("vssa", "0"),
            found["XMPBIAS"]]
    nodes = ["in", "t1", "t2", "t3", "t4"]
    for k in range(1, 5):
        body += [l.replace("vssa", "0") for l in stage(found, k, nodes[k - 1], nodes[k])]
    half = vddl / 2
    body += [".control",
             "set num_threads=1",
             "save t2 t3 vvddl#branch",
             f"foreach vc {' '.join(str(v) for v in VCTRL)}",
             "  alter vctrl dc = $vc",
             "  tran 10p 22n",
             "  let tr2 = -1",
             "  let tr3 = -1",
             "  let tf2 = -1",
             "  let tf3 = -1",
             f"  meas tran tr2 when v(t2)={half} rise=1",
             f"  meas tran tr3 when v(t3)={half} rise=1",
             f"  meas tran tf2 when v(t2)={half} fall=1",
             f"  meas tran tf3 when v(t3)={half} fall=1",
             "  meas tran ileg avg i(vvddl) from=0.2n to=0.9n",
             "  echo row $vc $&tr2 $&tr3 $&tf2 $&tf3 $&ileg",
             "  destroy all",
             "end",
             ".endc", ".end", ""]
    return "\n".join(body)


def stage_delays(text, where):
    """Rows of (vctrl, rise, fall, leg current) from the deck's output, the delays taken from t2 to t3."""
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            fields = line.split()[1:]
            try:
                vc, tr2, tr3, tf2, tf3, ileg = (float(f) for f in fields)
            except ValueError:
                raise SystemExit(f"delay_table: unreadable result at {where}: {line}")
            rise = tr3 - tr2 if min(tr2, tr3) > 0 else None
            fall = tf3 - tf2 if min(tf2, tf3) > 0 else None
            rows.append((vc, rise, fall, -ileg))
    if len(rows) != len(VCTRL) or all(row[1] is None for row in rows):
        raise SystemExit(f"delay_table: {len(rows)} of {len(VCTRL)} results at {where}")
    return rows


def label(point):
    process, temp, vddl = point
    return f"{process} {temp} C {vddl} V"


def run(point, found, work):
    process, temp, vddl = point
    folder = Path(work) / f"{process}_{temp}_{vddl}"
    folder.mkdir()
    (folder / "stage.sp").write_text(deck(point, found))
    (folder / ".spiceinit").write_text("".join(f"osdi {MODELS}/osdi/{o}.osdi\n" for o in ("psp103", "psp103_nqs")))
    result = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"delay_table: ngspice failed at {label(point)}")
    return stage_delays(result.stdout, label(point))


def picoseconds(value):
    """Blank where the stage did not switch inside the transient."""
    return "" if value is None else f"{value * 1e12:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the delay stage over vctrl and write its delay table.")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    found = stage_lines(CELL.read_text())
    points = [(process, temp, vddl) for process in PROCESSES for temp in TEMPERATURES for vddl in SUPPLIES]
    with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run, point, found, work) for point in points]
        results = [future.result() for future in futures]

    with TABLE.open("w", newline="") as handle:
        handle.write("# generated by tools/delay_table.py from cells/delay_chain.sp; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["process", "temp_c", "vddl_v", "vctrl_v", "rise_ps", "fall_ps", "leg_current_ua"])
        for (process, temp, vddl), rows in zip(points, results):
            for vc, rise, fall, current in rows:
                writer.writerow([process, temp, f"{vddl:.2f}", f"{vc:.2f}", picoseconds(rise), picoseconds(fall),
                                 f"{current * 1e6:.3f}"])
    print(f"wrote {TABLE}")


if __name__ == "__main__":
    main()
