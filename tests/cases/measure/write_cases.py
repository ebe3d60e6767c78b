import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
T0 = 160e-9
VDD, VDDL = 3.3, 1.2


def write_table(path, scale_name, scale, columns):
    """columns: [(name, values)], complex values as two columns under one name."""
    names, data = [scale_name], [scale]
    for name, values in columns:
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(np.asarray(values, dtype=float))
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.array(data).T]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_values(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def piecewise(points):
    """A waveform given by its corners [(time, value)], and those corners."""
    times = [time for time, _ in points]
    return times, lambda grid: np.interp(grid, times, [value for _, value in points])


def edge(time, low, high, rising, width=0.2e-9):
    """Corners of an edge that crosses the middle exactly at time."""
    first, second = (low, high) if rising else (high, low)
    return [(time - width / 2, first), (time + width / 2, second)]


def steps(initial, changes, width=0.02e-9):
    """Corners of a level that starts at initial and takes each (time, value) from its time on."""
    points, level = [(0.0, initial)], initial
    for time, value in changes:
        points += [(time, level), (time + width, value)]
        level = value
    return points


# COLUMN ROW
# level 1024 read as code 1021; reset flip 0.3 ns and signal flip 0.45 ns after their trip points;
# reset stop 40.3 ns after its conversion start with 5 taps set, signal stop 544.04 ns after with 9 set.
# At the top of the range, level 2046 has no signal flip and no signal stop, and the logic reads 2047
# with over_range set.
CROSS_RST, CROSS_SIG = 648e-9, 1637.5e-9  # ramp crossings of the auto-zero level after the row start
DIP_SIG = 1597.5e-9  # the signal conversion's dip starts


def column(folder="column", level=1024, code=1021, over_range=False):
    start_rst, start_sig, end = T0 + 624e-9, T0 + 1680e-9, T0 + 2720e-9
    flip_rst = T0 + CROSS_RST + 0.3e-9
    flip_sig = T0 + CROSS_SIG + level * 0.5e-9 + 0.45e-9
    stop_rst, stop_sig = start_rst + 40.3e-9, start_sig + 544.04e-9
    latch_reset = T0 + 1669e-9
    read = T0 + 2724e-9
    waves = {}
    for bit in range(11):
        waves[f"v(d{bit})"] = steps(0.0, [(read, VDDL if code >> bit & 1 else 0.0)])
    waves["v(valid)"] = steps(0.0, [(read, VDDL)])
    waves["v(flag)"] = steps(VDDL, [(read, 0.0)])
    waves["v(over_range)"] = steps(0.0, [(read, VDDL)] if over_range else [])
    # 15 uA from vdda and 5 uA from vddl over the row, 1 mA from each before it
    waves["i(vdda)"] = steps(-1e-3, [(T0 - 0.02e-9, -15e-6)])
    waves["i(vddl)"] = steps(-1e-3, [(T0 - 0.02e-9, -5e-6)])
    # 0.5, 0.7, 0.2 and 0.1 uA of either sign, a 2 ns triangle of 2 uA at t0 + 700 ns, 10 uA before t0
    stage = "@n.xcol.xcomparator.{}.nsg13_hv_pmos[ids]"
    waves[stage.format("xout_pup")] = [(0.0, 0.5e-6), (100e-9, 0.5e-6), (101e-9, 10e-6), (102e-9, 0.5e-6),
                                       (T0 + 699e-9, 0.5e-6), (T0 + 700e-9, 2.5e-6), (T0 + 701e-9, 0.5e-6)]
    waves[stage.format("xout_pref")] = steps(-0.7e-6, [])
    waves[stage.format("xinv1_p")] = steps(0.2e-6, [])
    waves[stage.format("xinv2_p")] = steps(-0.1e-6, [])
    # out rises in the previous row, falls in auto-zero, and rises once in each conversion
    waves["v(out)"] = ([(0.0, 0.0)] + edge(60e-9, 0, VDD, True) + edge(T0 + 604e-9, 0, VDD, False)
                       + edge(flip_rst, 0, VDD, True) + edge(T0 + 1600e-9, 0, VDD, False))
    waves["v(qa)"] = [(0.0, 0.0)] + edge(stop_rst, 0, VDDL, True) + edge(latch_reset, 0, VDDL, False)
    waves["v(qb)"] = [(0.0, 0.0)]
    for tap in range(1, 17):
        changes = [(stop_rst, VDDL if tap <= 5 else 0.0), (latch_reset, 0.0)]
        if not over_range:
            changes.append((stop_sig, VDDL if tap <= 9 else 0.0))
        waves[f"v(q{tap})"] = steps(0.0, changes)
    if not over_range:
        waves["v(out)"] += edge(flip_sig, 0, VDD, True)
        waves["v(qb)"] += edge(stop_sig, 0, VDDL, True)
    waves["v(start)"] = steps(0.0, [(start_rst, VDDL), (T0 + 1602e-9, 0.0), (start_sig, VDDL)])
    waves["v(xcol.tap16)"] = steps(0.0, [(T0 + 1600e-9, VDDL)])

    corners = {0.0, T0, end, end + 40e-9, *np.arange(0.0, end + 40e-9, 100e-9)}
    for points in waves.values():
        corners.update(time for time, _ in points)
    grid = np.array(sorted({round(time, 15) for time in corners}))
    columns = [(name, piecewise(points)[1](grid)) for name, points in waves.items()]
    write_table(HERE / folder / "column_row.txt", "time", grid, columns)
    write_values(HERE / folder / "column_settings.txt", {"t0": T0, "level": level, "vdd": VDD, "vddl": VDDL,
                                                         "tcross_rst": CROSS_RST, "tcross_sig": CROSS_SIG,
                                                         "tdip_sig": DIP_SIG})


# AUTO-ZERO
# gain 0.45, 30 uV held on the row against 3 uV after 6 us: 60 uV; widths 150 and 220 uV: 80 uV

def autozero():
    dip_a, dip_b = T0 + 607e-9, T0 + 620e-9
    row_points = {
        "v(inn)": [(0.0, 2.2), (T0 + 590e-9, 2.19003), (dip_a, 2.19003), (dip_b, 2.19003 - 0.45 * 0.4), (T0 + 660e-9, 2.0)],
        "v(inp)": [(0.0, 2.2), (T0 + 590e-9, 2.19), (T0 + 660e-9, 2.19)],
        "v(ramp)": [(0.0, 1.0), (dip_a, 1.0), (dip_b, 0.6), (T0 + 660e-9, 0.6)],
        "v(out)": [(0.0, 0.0)] + edge(60e-9, 0, VDD, True) + edge(T0 + 604e-9, 0, VDD, False) + [(T0 + 660e-9, 0.0)],
    }
    grid = np.array(sorted({0.0, T0 - 1e-9, T0 + 599.9e-9, *(t for p in row_points.values() for t, _ in p)}))
    write_table(HERE / "autozero/autozero_row.txt", "time", grid,
                [(name, piecewise(points)[1](grid)) for name, points in row_points.items()])

    settled = {"v(inn)": [(0.0, 2.2), (T0 + 5000e-9, 2.168003), (T0 + 6010e-9, 2.168003)],
               "v(inp)": [(0.0, 2.2), (T0 + 5000e-9, 2.168), (T0 + 6010e-9, 2.168)]}
    grid = np.array(sorted({*np.arange(0.0, T0 + 6010e-9, 250e-9), T0 + 5000e-9, T0 + 6010e-9}))
    write_table(HERE / "autozero/autozero_settled.txt", "time", grid,
                [(name, piecewise(points)[1](grid)) for name, points in settled.items()])

    start, low, high, trip = T0 + 660e-9, 1.0 - 2e-3, 1.0 + 20e-3, 1.0001
    for duration, width in ((40e-6, 150e-6), (20e-6, 220e-6)):
        up = start + (trip - low) / (high - low) * duration
        down = start + duration + (high - (trip - width)) / (high - low) * duration
        ramp = [(0.0, 1.0), (start, low), (start + duration, high), (start + 2 * duration, low)]
        out = [(0.0, 0.0)] + edge(up, 0, VDD, True, 10e-9) + edge(down, 0, VDD, False, 10e-9) + [(start + 2 * duration, 0.0)]
        grid = np.array(sorted({*np.arange(0.0, start + 2 * duration, 2e-6), start + 2 * duration,
                                *(t for t, _ in ramp), *(t for t, _ in out)}))
        write_table(HERE / f"autozero/autozero_sweep_{round(duration * 1e6)}us.txt", "time", grid,
                    [("v(ramp)", piecewise(ramp)[1](grid)), ("v(out)", piecewise(out)[1](grid))])
    write_values(HERE / "autozero/autozero_settings.txt", {"vdd": VDD, "t0": T0})


# STABILITY
# Loop gains with poles at (1 kHz, 10 MHz, gain 1000) for az1 and (100 kHz, 20 MHz, gain 100) for az2;
# each is split into voltage and current ratios that differ from it.

FREQUENCY = 1e3 * 10 ** (np.arange(0, 281) / 40)


def loop_gain(gain, poles, frequency=FREQUENCY):
    return gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)


def stability():
    for name, (gain, poles), nodes in (
            ("az1", (1000, (1e3, 1e7)), (("v(inn_s)", "v(inp_s)", "v(m1p)", "v(m1n)"), ("i(vj1p)", "i(vj1n)", "i(vf1p)", "i(vf1n)"))),
            ("az2", (100, (1e5, 2e7)), (("v(xc.o2p)", "v(xc.o2n)", "v(m2p)", "v(m2n)"), ("i(vj2p)", "i(vj2n)", "i(vf2p)", "i(vf2n)")))):
        loop = loop_gain(gain, poles)
        voltage_ratio = 1.1 * loop + 0.05
        current_ratio = (loop * voltage_ratio + 2 * loop + 1) / (voltage_ratio - loop)
        injected = np.full(FREQUENCY.shape, 0.3 + 0.1j)
        returned = -voltage_ratio * injected
        fed = np.full(FREQUENCY.shape, 2e-6 - 1e-6j)
        through = -current_ratio * fed
        (vp, vn, mp, mn), (jp, jn, fp, fn) = nodes
        write_table(HERE / f"stability/stability_{name}_voltage.txt", "frequency", FREQUENCY,
                    [(vp, returned / 2 + 0.4), (vn, -returned / 2 + 0.4), (mp, injected / 2 + 0.1), (mn, -injected / 2 + 0.1)])
        write_table(HERE / f"stability/stability_{name}_current.txt", "frequency", FREQUENCY,
                    [(jp, through / 2 + 1e-7), (jn, -through / 2 + 1e-7), (fp, fed / 2 - 3e-7), (fn, -fed / 2 - 3e-7)])


# NOISE
# 70 V/V with a 4 MHz pole from the ramp to the OPA2 output, 6.5 mV of output noise

def noise():
    frequency = 10 * 10 ** (np.arange(0, 161) / 20)
    response = 70 / (1 + 1j * frequency / 4e6)
    write_table(HERE / "noise/noise_gain.txt", "frequency", frequency,
                [("v(xc.o2p)", response / 2 + 0.01j), ("v(xc.o2n)", -response / 2 + 0.01j)])
    write_values(HERE / "noise/noise_total.txt", {"onoise_total": 6.5e-3})


if __name__ == "__main__":
    column()
    column("column_over_range", level=2046, code=2047, over_range=True)
    autozero()
    stability()
    noise()
