#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

WIDTH_UM = 10.0
VGS_STEP = 0.005
VDS_STEP = 0.01
WRITE_EVERY = 2  # 10 mV rows in the tables, 5 mV steps for the derivatives

# DEVICES AND CORNERS
DEVICES = {
    "sg13_hv_nmos": {"library": "cornerMOShv.lib", "polarity": 1, "vds": 1.65, "vgs_max": 3.3, "lengths_um": (0.45, 1.0, 2.0)},
    "sg13_hv_pmos": {"library": "cornerMOShv.lib", "polarity": -1, "vds": 1.65, "vgs_max": 3.3, "lengths_um": (0.45, 1.0, 2.0)},
    "sg13_lv_nmos": {"library": "cornerMOSlv.lib", "polarity": 1, "vds": 0.6, "vgs_max": 1.2, "lengths_um": (0.13, 0.5, 1.0)},
    "sg13_lv_pmos": {"library": "cornerMOSlv.lib", "polarity": -1, "vds": 0.6, "vgs_max": 1.2, "lengths_um": (0.13, 0.5, 1.0)},
}

CORNERS = {
    "tt": {"section": "mos_tt", "temperature": 27},
    "ss": {"section": "mos_ss", "temperature": -40},
    "ff": {"section": "mos_ff", "temperature": 85},
}

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz")


class SimulationError(RuntimeError):
    pass


# PURE COMPUTATION

def gm_over_id(vgs, drain_current):
    """gm/ID as the slope of ln(ID) against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if vgs.shape != drain_current.shape or vgs.size < 3:
        raise ValueError("gm_over_id needs equal arrays of at least 3 points")
    if not np.all(np.diff(vgs) > 0):
        raise ValueError("vgs must rise monotonically")
    if not np.all(drain_current > 0):
        raise ValueError("drain current must be positive (use magnitudes)")
    return np.gradient(np.log(drain_current), vgs, edge_order=2)


def output_conductance(current_low, current_high, vds_low, vds_high):
    if vds_high <= vds_low:
        raise ValueError("vds_high must exceed vds_low")
    return (np.asarray(current_high, dtype=float) - np.asarray(current_low, dtype=float)) / (vds_high - vds_low)


def intrinsic_gain(gm, gds):
    gds = np.asarray(gds, dtype=float)
    if np.any(gds <= 0):
        raise ValueError("gds must be positive")
    return np.asarray(gm, dtype=float) / gds


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("cgg must be positive")
    return np.asarray(gm, dtype=float) / (2 * math.pi * cgg)


def vgs_grid(vgs_max):
    count = int(round(vgs_max / VGS_STEP)) + 1
    return np.linspace(0.0, vgs_max, count)


# NGSPICE DECK AND OUTPUT

def probe(index, device, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def deck_text(device, corner, pdk_root, output_file):
    spec = DEVICES[device]
    sign = spec["polarity"]
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    osdi_dir = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {models}/{spec['library']} {CORNERS[corner]['section']}",
        f".temp {CORNERS[corner]['temperature']}",
        f"Vd d 0 {sign * spec['vds']}",
        "Vg g 0 0",
    ]
    vectors = []
    for index, length in enumerate(spec["lengths_um"], start=1):
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(f"Xm{index} d{index} g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
        vectors.append(f"i(vm{index})")
        vectors += [probe(index, device, name) for name in ("cgg", "cgsol", "cgdol")]

    vds_start = sign * (spec["vds"] - VDS_STEP)
    vds_stop = sign * (spec["vds"] + VDS_STEP)
    lines += [".control"]
    lines += [f"pre_osdi {osdi_dir}/{name}" for name in OSDI_FILES]
    lines += [
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc Vg 0 {sign * spec['vgs_max']} {sign * VGS_STEP} Vd {vds_start} {vds_stop} {sign * VDS_STEP}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {output_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def parse_wrdata(text, vectors, rows_expected):
    """Read an ngspice wrdata file with one scale column and a name header."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("ngspice output is empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in vectors]:
        raise SimulationError(f"unexpected ngspice output header: {' '.join(lines[0])[:200]}")
    if len(lines) - 1 != rows_expected:
        raise SimulationError(f"ngspice output has {len(lines) - 1} rows, expected {rows_expected}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"unparsed ngspice output line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError("ngspice output rows have the wrong number of columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError("ngspice output holds non-finite values")
    return data


def run_ngspice(deck, work_dir, name):
    work_dir.mkdir(parents=True, exist_ok=True)
    deck_file = work_dir / f"{name}.sp"
    log_file = work_dir / f"{name}.log"
    deck_file.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-n", str(deck_file)], cwd=work_dir,
                            capture_output=True, text=True, check=False)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_file}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log_file}")


# TABLE BUILD

def characterise(device, corner, pdk_root, work_dir):
    spec = DEVICES[device]
    name = f"gmid_{device}_{corner}"
    output_file = work_dir / f"{name}.txt"
    if output_file.exists():
        output_file.unlink()
    deck, vectors = deck_text(device, corner, pdk_root, output_file.name)
    run_ngspice(deck, work_dir, name)
    if not output_file.exists():
        raise SimulationError(f"ngspice wrote no {output_file}")

    vgs = vgs_grid(spec["vgs_max"])
    data = parse_wrdata(output_file.read_text(), vectors, 3 * vgs.size)
    sweep = np.abs(data[:, 0]).reshape(3, vgs.size)
    if not np.allclose(sweep, vgs[np.newaxis, :], atol=1e-6):
        raise SimulationError(f"{output_file} does not follow the VGS grid")

    rows = []
    for index, length in enumerate(spec["lengths_um"]):
        column = 1 + 4 * index
        current = np.abs(data[:, column]).reshape(3, vgs.size)
        cgg = (data[:, column + 1] + data[:, column + 2] + data[:, column + 3]).reshape(3, vgs.size)[1]
        gm_id = gm_over_id(vgs, current[1])
        gm = gm_id * current[1]
        gds = output_conductance(current[0], current[2], spec["vds"] - VDS_STEP, spec["vds"] + VDS_STEP)
        gain = intrinsic_gain(gm, gds)
        ft = transit_frequency(gm, cgg)
        for row in range(0, vgs.size, WRITE_EVERY):
            rows.append((length, vgs[row], current[1][row] / WIDTH_UM, gm_id[row], gain[row], ft[row]))
    return rows


def write_table(path, device, corner, rows):
    spec = DEVICES[device]
    magnitude_note = ", VGS and ID as magnitudes" if spec["polarity"] < 0 else ""
    with open(path, "w") as table:
        table.write(f"# generated by tools/gmid_tables.py, do not edit; {device} {CORNERS[corner]['section']} "
                    f"{CORNERS[corner]['temperature']} C, |VDS| = {spec['vds']} V, W = {WIDTH_UM:g} um{magnitude_note}\n")
        table.write(",".join(COLUMNS) + "\n")
        for row in rows:
            table.write(f"{row[0]:g},{row[1]:.3f},{row[2]:.5g},{row[3]:.5g},{row[4]:.5g},{row[5]:.5g}\n")


def build(device, corner, pdk_root, work_dir, table_dir):
    rows = characterise(device, corner, pdk_root, work_dir)
    path = table_dir / f"gmid_{device}_{corner}.csv"
    write_table(path, device, corner, rows)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the kit MOS devices in ngspice and write gm/ID tables.")
    parser.add_argument("--tables", type=Path, default=ROOT / "tables")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    arguments.tables.mkdir(parents=True, exist_ok=True)

    jobs = [(device, corner) for device in (arguments.device or DEVICES) for corner in (arguments.corner or CORNERS)]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(build, device, corner, pdk_root, arguments.work, arguments.tables)
                   for device, corner in jobs]
        for future in futures:
            print(future.result().relative_to(ROOT) if future.result().is_relative_to(ROOT) else future.result())
    return 0


if __name__ == "__main__":
    sys.exit(main())
