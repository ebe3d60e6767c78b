import math
import pathlib
import re
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import simulation  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "measure"


def case(tmp_path, name):
    """A writable copy of one synthetic run (tests/cases/measure/write_cases.py made them)."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def figures(pairs):
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(value)
    return found


def replace_column(path, name, values):
    lines = path.read_text().splitlines()
    index = [word.lower() for word in lines[0].split()].index(name)
    rows = [line.split() for line in lines[1:]]
    for row, value in zip(rows, values):
        row[index] = f"{value:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def scale_columns(path, names, factor):
    """Every column under one of names (both parts of a complex vector) times factor."""
    lines = path.read_text().splitlines()
    chosen = [number for number, word in enumerate(lines[0].split()) if word.lower() in names]
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        for number in chosen:
            row[number] = f"{float(row[number]) * factor:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def column_of(path, name):
    return measure.read_table(path)[name]


# FILES

def test_table_reads_names_scale_and_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  v(b)  v(b)  i(V1)\n 1e3  0.5 -0.25  2e-6\n 1e4  0.25 -0.5  3e-6\n 1e5  0.1 -0.1  4e-6\n")
    table = measure.read_table(path)
    assert list(table["frequency"]) == [1e3, 1e4, 1e5]
    assert table["v(b)"][0] == 0.5 - 0.25j
    assert table["I(v1)"][2] == 4e-6


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9 2\n 2e-9\n",
    " time v(a)\n 0 1\n 1e-9 two\n 2e-9 3\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n",
    " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
    " time v(a) v(b) v(a)\n 0 1 2 3\n 1e-9 1 2 3\n 2e-9 1 2 3\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_missing_table_and_vector_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt")
    path = tmp_path / "row.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)["v(b)"]


def test_values_read_print_lines_and_refuse_others(tmp_path):
    path = tmp_path / "settings.txt"
    path.write_text("t0 = 1.600000e-07\nlevel = 1.024000e+03\n")
    assert measure.read_values(path) == {"t0": 1.6e-7, "level": 1024.0}
    for text in ("t0 = 1.6e-07\nlevel = \n", "t0 = nan\n", "t0 = 1.6e-07\ngarbage\n"):
        path.write_text(text)
        with pytest.raises(measure.MeasurementError):
            measure.read_values(path)
    with pytest.raises(measure.MeasurementError):
        measure.read_values(tmp_path / "absent.txt")


# WAVEFORMS

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
WAVE = np.array([0.0, 2.0, 0.0, 4.0, 1.0, 3.0, 0.0])


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at(TIME, WAVE, 2.25) == pytest.approx(1.0)
    assert measure.value_at(TIME, WAVE, 0.0) == 0.0
    assert measure.value_at(TIME, WAVE, 6.0) == 0.0
    with pytest.raises(measure.MeasurementError):
        measure.value_at(TIME, WAVE, 6.5)


def test_crossing_takes_the_first_edge_of_its_kind_after_start():
    assert measure.crossing(TIME, WAVE, 1.0, 0.0, "rise") == pytest.approx(0.5)
    assert measure.crossing(TIME, WAVE, 1.0, 0.0, "fall") == pytest.approx(1.5)
    assert measure.crossing(TIME, WAVE, 1.0, 1.0, "rise") == pytest.approx(2.25)
    assert measure.crossing(TIME, WAVE, 2.0, 2.5, "fall") == pytest.approx(3 + 2 / 3)
    assert measure.crossing(TIME, WAVE, 2.0, 4.5, "rise") is None
    assert measure.crossing(TIME, WAVE, 5.0, 0.0, "rise") is None


def test_need_crossing_fails_where_none_is():
    with pytest.raises(measure.MeasurementError):
        measure.need_crossing(TIME, WAVE, 5.0, 0.0, "rise", "the wave")


def test_average_and_maximum_keep_to_their_window():
    assert measure.average(TIME, WAVE, 2.0, 4.0) == pytest.approx((2 + 2.5) / 2)
    assert measure.average(TIME, WAVE, 0.0, 6.0) == pytest.approx(10 / 6)
    assert measure.maximum(TIME, WAVE, 3.5, 6.0) == 3.0
    assert measure.maximum(TIME, WAVE[::-1], 0.0, 2.5) == 3.0
    assert measure.maximum(TIME, WAVE, 0.0, 6.0) == 4.0
    with pytest.raises(measure.MeasurementError):
        measure.average(TIME, WAVE, 2.2, 2.8)


# COLUMN ROW
# level 1024 read as 1021, 15 uA from vdda at 3.3 V and 5 uA from vddl at 1.2 V, output stage 1.5 uA
# with a 2 ns triangle of 2 uA, flips 0.3 and 0.45 ns after their trip points, stops on edges 40 and
# 536 ns with 5 and 9 taps set.

COLUMN = {
    "code_error_lsb": 3, "code_lsb": 1021, "valid": 1, "flag": 0, "over_range": 0,
    "analog_power_uw": 55.5, "power_vdda_uw": 49.5, "power_vddl_uw": 6.0, "output_stage_current_ua": 1.5 + 2 * 2e-9 / 2 / 2720e-9, "output_stage_peak_ua": 3.5,
    "signal_flip": 1, "trip_delay_rst_ns": 0.3, "trip_delay_sig_ns": 0.45, "flip_ps": 150.0,
    "signal_stop": 1, "d_rst": 75, "d_sig": 1063, "stop_edge_rst_ns": 40.0, "stop_edge_sig_ns": 536.0,
    "start_low_1674": 1, "tap16_low_1674": 0,
}


def test_column_code_follows_each_bit(tmp_path):
    folder = case(tmp_path, "column")
    path = folder / "column_row.txt"
    # Bit 1 of 1021 is 0: raising it makes 1023, so a bit read in the wrong place shows.
    replace_column(path, "v(d1)", np.full(len(column_of(path, "time")), 1.2))
    found = figures(measure.column_run(folder))
    assert found["code_lsb"] == [1023]
    assert found["code_error_lsb"] == [1]


def test_column_code_error_is_unsigned(tmp_path):
    folder = case(tmp_path, "column")
    (folder / "column_settings.txt").write_text("t0 = 1.6e-07\nlevel = 1.018000e+03\nvdd = 3.3\nvddl = 1.2\n"
                                                "tcross_rst = 6.48e-07\ntcross_sig = 1.6375e-06\ntdip_sig = 1.5975e-06\n")
    found = figures(measure.column_run(folder))
    assert found["code_error_lsb"] == [3]


def test_column_stop_just_past_an_edge_belongs_to_it(tmp_path):
    folder = case(tmp_path, "column")
    path = folder / "column_row.txt"
    time = column_of(path, "time")
    start_sig = 160e-9 + 1680e-9
    # qb moved from 544.04 ns to 544.1 ns after the signal conversion start, past the 50 ps guard
    replace_column(path, "v(qb)", np.interp(time, [0, start_sig + 544.06e-9, start_sig + 544.14e-9], [0, 0, 1.2]))
    found = figures(measure.column_run(folder))
    assert found["stop_edge_sig_ns"] == [pytest.approx(544.0)]
    assert found["d_sig"] == [pytest.approx(1088 - 9)]


@pytest.mark.parametrize("folder_name, vector", [("column", "v(out)"), ("column_over_range", "v(qa)")])
def test_column_without_a_reset_flip_or_stop_fails(tmp_path, folder_name, vector):
    folder = case(tmp_path, folder_name)
    path = folder / "column_row.txt"
    replace_column(path, vector, np.zeros(len(column_of(path, "time"))))
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


# Level 2046 at the top of the range: the reset conversion as above, no signal flip and no signal
# stop, and the logic's full scale 2047 with over_range set.

OVER_RANGE = {
    "code_error_lsb": 1, "code_lsb": 2047, "valid": 1, "flag": 0, "over_range": 1,
    "analog_power_uw": 55.5, "power_vdda_uw": 49.5, "power_vddl_uw": 6.0, "output_stage_current_ua": 1.5 + 2 * 2e-9 / 2 / 2720e-9, "output_stage_peak_ua": 3.5,
    "signal_flip": 0, "trip_delay_rst_ns": 0.3,
    "signal_stop": 0, "d_rst": 75, "stop_edge_rst_ns": 40.0,
    "start_low_1674": 1, "tap16_low_1674": 0,
}


@pytest.mark.parametrize("folder, expected", [("column", COLUMN), ("column_over_range", OVER_RANGE)])
def test_column_known_rows(folder, expected):
    pairs = measure.column_run(CASES / folder)
    assert [name for name, _ in pairs] == list(expected)
    for name, value in pairs:
        assert value == pytest.approx(expected[name], rel=1e-6, abs=1e-6), name


def test_column_flip_without_a_stop_keeps_the_flip_figures(tmp_path):
    folder = case(tmp_path, "column")
    path = folder / "column_row.txt"
    replace_column(path, "v(qb)", np.zeros(len(column_of(path, "time"))))
    found = figures(measure.column_run(folder))
    assert found["signal_flip"] == [1] and found["signal_stop"] == [0]
    assert found["trip_delay_sig_ns"] == [pytest.approx(0.45)]
    assert found["d_rst"] == [pytest.approx(75)]
    assert "d_sig" not in found and "stop_edge_sig_ns" not in found


def test_column_flip_and_stop_after_the_read_edge_are_not_taken(tmp_path):
    folder = case(tmp_path, "column_over_range")
    path = folder / "column_row.txt"
    time = column_of(path, "time")
    late = [0, 160e-9 + 2722e-9, 160e-9 + 2726e-9]
    replace_column(path, "v(out)", np.maximum(column_of(path, "v(out)"), np.interp(time, late, [0, 0, 3.3])))
    replace_column(path, "v(qb)", np.interp(time, late, [0, 0, 1.2]))
    found = figures(measure.column_run(folder))
    assert found["signal_flip"] == [0] and found["signal_stop"] == [0]
    assert "trip_delay_sig_ns" not in found and "d_sig" not in found


@pytest.mark.parametrize("folder_name", ["column", "column_over_range"])
def test_column_reset_flip_after_its_read_fails(tmp_path, folder_name):
    folder = case(tmp_path, folder_name)
    path = folder / "column_row.txt"
    time = column_of(path, "time")
    out = column_of(path, "v(out)")
    # out held low from the reset conversion's start, so its first rise comes after the reset read
    replace_column(path, "v(out)", np.where((time > 160e-9 + 630e-9) & (time < 160e-9 + 1674e-9), 0.0, out))
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


@pytest.mark.parametrize("name", ["v(out)", "v(q7)", "i(vddl)", "v(xcol.tap16)"])
def test_column_missing_vector_fails(tmp_path, name):
    folder = case(tmp_path, "column")
    path = folder / "column_row.txt"
    lines = path.read_text().splitlines()
    index = [word.lower() for word in lines[0].split()].index(name)
    path.write_text("\n".join(" ".join(word for number, word in enumerate(line.split()) if number != index)
                              for line in lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


def test_column_missing_setting_fails(tmp_path):
    folder = case(tmp_path, "column")
    (folder / "column_settings.txt").write_text("t0 = 1.6e-07\nvdd = 3.3\nvddl = 1.2\n")
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


def test_column_without_the_dip_time_fails(tmp_path):
    folder = case(tmp_path, "column")
    path = folder / "column_settings.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tdip_sig")))
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


def test_column_reset_flip_is_sought_before_the_signal_dip(tmp_path):
    # The reset flip lies at 648.3 ns after the row start; a dip placed ahead of it leaves no reset flip.
    folder = case(tmp_path, "column")
    path = folder / "column_settings.txt"
    path.write_text(path.read_text().replace("tdip_sig = 1.597500e-06", "tdip_sig = 6.400000e-07"))
    with pytest.raises(measure.MeasurementError, match="reset conversion"):
        measure.column_run(folder)


def test_column_truncated_row_fails(tmp_path):
    folder = case(tmp_path, "column")
    path = folder / "column_row.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(measure.MeasurementError):
        measure.column_run(folder)


def test_trim_measures_the_column_and_chain_decks_only(tmp_path):
    assert simulation.measured("benches/edge.sp", tmp_path) == []
    assert "code_lsb = 1021" in simulation.measured("benches/column.sp", CASES / "column")
    with pytest.raises(measure.MeasurementError):
        simulation.measured("benches/column.sp", tmp_path)
    with pytest.raises(measure.MeasurementError):
        simulation.measured("benches/chain.sp", tmp_path)


# DELAY CHAIN
# start rises at 18 ns and falls at 30 ns, 1 ns after the corners of the chain testbench's start source,
# the chain input 0.3 ns after start, taps every 0.5 ns after it except tap 5, 40 ps late, and tap 16
# clears 4 ns after start falls.

CHAIN_VDDL = 1.2
CHAIN_TIME = np.arange(0, 57e-9 + 1e-15, 10e-12)


def edge_wave(rise, fall=None):
    """0 to vddl through a 20 ps ramp centred on rise, back to 0 centred on fall."""
    wave = np.clip((CHAIN_TIME - rise) / 20e-12 + 0.5, 0, 1)
    if fall is not None:
        wave = np.minimum(wave, np.clip((fall - CHAIN_TIME) / 20e-12 + 0.5, 0, 1))
    return wave * CHAIN_VDDL


def chain_row(tap_times, clear=34e-9):
    row = {"time": CHAIN_TIME, "v(start)": edge_wave(18e-9, 30e-9), "v(xchain.rstop)": edge_wave(18.3e-9, 30.2e-9)}
    for tap, time in enumerate(tap_times, start=1):
        row[f"v(tap{tap})"] = edge_wave(time, clear if tap == 16 else 31e-9)
    return measure.Table("chain_row.txt", row)


def chain_taps():
    times = [18.3e-9 + 0.5e-9 * tap for tap in range(1, 17)]
    times[4] += 40e-12
    return times


def test_chain_windows_follow_the_chain_testbench():
    deck = (pathlib.Path(measure.__file__).parent / "chain.sp").read_text()
    corners = re.search(r"^Vin in_src 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\} (\S+)n \{vdd\} (\S+)n 0\)", deck, re.M)
    start_rise, _, start_fall, _ = (float(value) * 1e-9 for value in corners.groups())
    assert measure.CHAIN_FROM == start_rise
    assert measure.CLEAR_FROM == pytest.approx(start_fall - 1e-9, abs=1e-15)
    assert start_rise + 8.5e-9 < measure.CLEAR_FROM


def test_chain_known_run():
    found = dict(measure.chain(chain_row(chain_taps()), CHAIN_VDDL))
    assert found["inl_ps"] == pytest.approx(40, abs=0.05)
    assert found["span_ns"] == pytest.approx(8.0, abs=1e-4)
    assert found["replica_ps"] == pytest.approx(300, abs=0.05)
    assert found["clear_ns"] == pytest.approx(4.0, abs=1e-4)
    longer = chain_taps()
    longer[15] += 0.8e-9
    found = dict(measure.chain(chain_row(longer), CHAIN_VDDL))
    assert found["span_ns"] == pytest.approx(8.8, abs=1e-4)
    assert found["inl_ps"] == pytest.approx(15 * 50, abs=0.05)


def test_chain_error_follows_its_sign_and_size():
    early = chain_taps()
    early[9] -= 200e-12
    late = chain_taps()
    late[9] += 200e-12
    base = dict(measure.chain(chain_row(chain_taps()), CHAIN_VDDL))["inl_ps"]
    for times in (early, late):
        assert dict(measure.chain(chain_row(times), CHAIN_VDDL))["inl_ps"] > base + 150


def test_chain_tap_that_never_rose_fails():
    times = chain_taps()
    times[6] = 70e-9
    with pytest.raises(measure.MeasurementError):
        measure.chain(chain_row(times), CHAIN_VDDL)
    with pytest.raises(measure.MeasurementError):
        measure.chain(chain_row(chain_taps(), clear=80e-9), CHAIN_VDDL)


def test_trim_span_and_a_chain_too_slow_for_its_window():
    row = chain_row(chain_taps())
    assert measure.trim_span(row, CHAIN_VDDL) == pytest.approx(8.0e-9, abs=1e-13)
    slow = dict(row, **{"v(tap16)": edge_wave(70e-9)})
    assert measure.trim_span(measure.Table("x", slow), CHAIN_VDDL) is None


def write_chain_run(folder, row, until, vddl=f"{CHAIN_VDDL}"):
    """The files of a chain testbench run, its rows cut at until as a halted trim run leaves them."""
    names = ["time"] + [name for name in row if name != "time"]
    kept = row["time"] <= until
    data = np.column_stack([row[name][kept] for name in names])
    text = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in values) for values in data]
    (folder / "chain_row.txt").write_text("\n".join(text) + "\n")
    (folder / "chain_settings.txt").write_text(f"vddl = {vddl}\n")


def test_trim_run_reads_a_halted_run(tmp_path):
    # tap 16 is high through the power-up and rises again 8.3 ns after the chain input
    times = chain_taps()
    times[15] += 0.3e-9
    row = dict(chain_row(times))
    row["v(tap16)"] = np.maximum(row["v(tap16)"], edge_wave(2e-9, 12e-9))
    write_chain_run(tmp_path, row, 26.7e-9)
    assert measure.trim_run(tmp_path) == pytest.approx(8.3, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.chain_run(tmp_path)


def test_trim_run_of_a_chain_slower_than_its_run(tmp_path):
    write_chain_run(tmp_path, dict(chain_row(chain_taps())), 26.0e-9)
    assert measure.trim_run(tmp_path) is None


def test_chain_run_needs_its_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.chain_run(tmp_path)
    with pytest.raises(measure.MeasurementError):
        measure.trim_run(tmp_path)
    write_chain_run(tmp_path, dict(chain_row(chain_taps())), 60e-9, vddl="none")
    with pytest.raises(measure.MeasurementError):
        measure.trim_run(tmp_path)
    with pytest.raises(measure.MeasurementError):
        measure.chain_run(tmp_path)
    write_chain_run(tmp_path, dict(chain_row(chain_taps())), 60e-9)
    (tmp_path / "chain_row.txt").write_text((tmp_path / "chain_row.txt").read_text().replace("v(tap16)", "v(tap17)"))
    with pytest.raises(measure.MeasurementError):
        measure.trim_run(tmp_path)


# AUTO-ZERO
# gain 0.45, 30 uV held at the end of the row against 3 uV after 6 us, widths 150 and 220 uV

def test_autozero_known_run():
    found = figures(measure.autozero_run(CASES / "autozero"))
    assert found["flipped_at_start"] == [1]
    assert found["out_low_640"] == [1]
    assert found["ramp_to_inn_gain"] == [pytest.approx(0.45, rel=1e-6)]
    assert found["settle_error_uv"] == [pytest.approx(60.0, rel=1e-5)]
    assert found["hysteresis_width_40us_uv"] == [pytest.approx(150.0, rel=1e-5)]
    assert found["hysteresis_uv"] == [pytest.approx(80.0, rel=1e-4)]
    assert "hysteresis_found" not in found


def test_hysteresis_takes_the_sweeps_in_either_order():
    assert measure.hysteresis({40: 150e-6, 20: 220e-6}) == pytest.approx(80e-6)
    assert measure.hysteresis({20: 220e-6, 40: 150e-6}) == pytest.approx(80e-6)


def test_residue_sign_of_the_settled_offset_counts(tmp_path):
    folder = case(tmp_path, "autozero")
    path = folder / "autozero_settled.txt"
    # -3 uV settled in place of +3 uV: |30 + 3| / 0.45
    replace_column(path, "v(inn)", column_of(path, "v(inn)") - 6e-6)
    found = figures(measure.autozero_run(folder))
    assert found["settle_error_uv"] == [pytest.approx(33 / 0.45, rel=1e-5)]


@pytest.mark.parametrize("change", ["flat", "inverted", "high at the start"])
def test_sweep_without_a_flip_prints_no_width(tmp_path, change):
    folder = case(tmp_path, "autozero")
    path = folder / "autozero_sweep_20us.txt"
    time = column_of(path, "time")
    out = column_of(path, "v(out)")
    changed = {"flat": np.zeros(len(time)), "inverted": 3.3 - out,
               "high at the start": np.where(time <= 160e-9 + 660e-9 + 1e-6, 3.3, out)}
    replace_column(path, "v(out)", changed[change])
    found = figures(measure.autozero_run(folder))
    assert found["hysteresis_found"] == [0]
    assert "hysteresis_uv" not in found and "hysteresis_width_40us_uv" not in found
    assert found["settle_error_uv"] == [pytest.approx(60.0, rel=1e-5)]


def test_autozero_gain_out_of_range_fails(tmp_path):
    folder = case(tmp_path, "autozero")
    path = folder / "autozero_row.txt"
    replace_column(path, "v(ramp)", 1.0 + (column_of(path, "v(ramp)") - 1.0) / 3)
    with pytest.raises(measure.MeasurementError):
        measure.autozero_run(folder)


@pytest.mark.parametrize("name", ["autozero_settled.txt", "autozero_sweep_40us.txt", "autozero_settings.txt"])
def test_autozero_missing_file_fails(tmp_path, name):
    folder = case(tmp_path, "autozero")
    (folder / name).unlink()
    with pytest.raises(measure.MeasurementError):
        measure.autozero_run(folder)


# STABILITY
# az1: 1000 with poles at 1 kHz and 10 MHz; az2: 100 with poles at 100 kHz and 20 MHz

def analytic_loop(gain, poles):
    """Unity-gain frequency by bisection on the log axis, and the phase margin there."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles)

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles), low


def test_stability_known_loops():
    found = figures(measure.stability_run(CASES / "stability"))
    margin1, unity1 = analytic_loop(1000, (1e3, 1e7))
    margin2, unity2 = analytic_loop(100, (1e5, 2e7))
    assert found["phase_margin_deg"] == [pytest.approx(margin1, abs=0.05), pytest.approx(margin2, abs=0.05)]
    assert found["ugf_az1_mhz"] == [pytest.approx(unity1 / 1e6, rel=2e-3)]
    assert found["ugf_az2_mhz"] == [pytest.approx(unity2 / 1e6, rel=2e-3)]


def test_middlebrook_recovers_the_loop_from_unequal_ratios():
    loop = np.array([50 - 20j, 0.8 - 0.9j, -0.3 - 0.1j])
    voltage_ratio = 1.1 * loop + 0.05
    current_ratio = (loop * voltage_ratio + 2 * loop + 1) / (voltage_ratio - loop)
    assert measure.middlebrook(voltage_ratio, current_ratio) == pytest.approx(loop)
    assert measure.middlebrook(current_ratio, voltage_ratio) == pytest.approx(loop)


def test_phase_stays_continuous_past_minus_180():
    frequency = np.logspace(3, 9, 200)
    loop = 1e4 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e5) ** 2
    phase = measure.continuous_phase(loop)
    assert phase[-1] == pytest.approx(-270, abs=1)
    assert np.all(np.diff(phase) < 0)


def test_a_loop_below_unity_fails(tmp_path):
    folder = case(tmp_path, "stability")
    # Both returned signals at a ten-thousandth leave the loop gain below one at every frequency.
    scale_columns(folder / "stability_az2_voltage.txt", ("v(xc.o2p)", "v(xc.o2n)"), 1e-4)
    scale_columns(folder / "stability_az2_current.txt", ("i(vj2p)", "i(vj2n)"), 1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.stability_run(folder)


def test_stability_sweeps_must_match(tmp_path):
    folder = case(tmp_path, "stability")
    path = folder / "stability_az1_current.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.stability_run(folder)


# NOISE
# 70 V/V with a 4 MHz pole, 6.5 mV at the output

def test_noise_known_run():
    found = figures(measure.noise_run(CASES / "noise"))
    gain = 70 / math.hypot(1, 1e3 / 4e6)
    assert found["ramp_to_opa2_gain"] == [pytest.approx(gain, rel=1e-6)]
    assert found["input_noise_uv"] == [pytest.approx(6.5e-3 / gain * 1e6, rel=1e-6)]
    assert found["comparator_bandwidth_mhz"] == [pytest.approx(4.0, rel=5e-3)]


@pytest.mark.parametrize("text", ["onoise_total = 0.000000e+00\n", "onoise_total = -1e-3\n", "", "onoise = 6.5e-3\n"])
def test_noise_without_output_noise_fails(tmp_path, text):
    folder = case(tmp_path, "noise")
    (folder / "noise_total.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.noise_run(folder)


def test_noise_without_gain_fails(tmp_path):
    folder = case(tmp_path, "noise")
    scale_columns(folder / "noise_gain.txt", ("v(xc.o2p)", "v(xc.o2n)"), 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.noise_run(folder)


# COMMAND LINE

def test_main_prints_figures_and_fails_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["measure.py", "noise", str(CASES / "noise")]) == 0
    assert "input_noise_uv = 92.8571" in capsys.readouterr().out
    assert measure.main(["measure.py", "noise", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_lines_keep_integers_and_six_digits():
    assert measure.lines([("code_lsb", 1021), ("flip_ps", 150.123456)]) == ["code_lsb = 1021", "flip_ps = 150.123"]
