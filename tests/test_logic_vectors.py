import dataclasses
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import column_model  # noqa: E402
import logic  # noqa: E402
import logic_vectors  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"
CHAIN = column_model.ideal_chain()
MID = logic_vectors.MID_RESET_NS


def one_row(signal_ns, reset_ns=MID, clocks=171):
    return logic_vectors.rows_from(CHAIN, [logic_vectors.Case("case", clocks, reset_ns, signal_ns)])[0]


# CONVERSIONS

def test_stop_just_after_a_cnt_clk_edge():
    row = one_row(24 * 8.0 - 0.2 - 0.05)
    assert row.signal == logic_vectors.Conversion(24, 300, 300, 0, 0)
    assert row.signal.clock == "a"
    assert row.reset == logic_vectors.Conversion(8, 300, 300, 0x007F, -250)
    assert (row.dout, row.flag, row.over_range) == (384 - 121 + 133, 0, 0)


def test_stop_by_cnt_clkb():
    row = one_row(404.3)
    assert row.signal == logic_vectors.Conversion(51, 300, 300, 0x007F, -200)
    assert row.signal.clock == "b"
    assert row.dout == 32 * 25 + 16 - 7 - 121 + 133


def test_flip_inside_the_window_reads_a_full_chain_on_the_other_clock():
    before_clk = one_row(40 * 8.0 - 0.2 + 0.05)
    assert before_clk.signal == logic_vectors.Conversion(41, 300, 300, 0xFFFF, -150)
    assert (before_clk.dout, before_clk.flag) == (640 - 121 + 133, 1)
    before_clkb = one_row(41 * 8.0 - 0.2 + 0.05)
    assert before_clkb.signal.edge == 42 and before_clkb.signal.clock == "a"
    assert (before_clkb.dout, before_clkb.flag) == (656 - 121 + 133, 1)


def test_missing_stop_reads_full_scale_and_over_range():
    row = one_row(logic_vectors.NO_FLIP_NS)
    assert row.signal == logic_vectors.NO_STOP
    assert (row.dout, row.flag, row.over_range) == (2047, 0, 1)
    reset_missing = one_row(404.3, reset_ns=logic_vectors.NO_FLIP_NS)
    assert (reset_missing.dout, reset_missing.over_range) == (2047, 1)


def test_signal_flip_before_its_start_edge_reads_a_full_chain_on_the_first_clkb_edge():
    row = one_row(logic_vectors.EARLY_NS)
    assert row.signal == logic_vectors.Conversion(1, 300, 300, 0xFFFF, -3000)
    assert (row.dout, row.flag, row.over_range) == (16 - 16 - 121 + 133, 1, 0)


def test_last_edges_and_the_upper_clamp():
    last_clk = one_row(128 * 8.0 - 2.13, reset_ns=80.25)
    assert last_clk.reset == logic_vectors.Conversion(11, 300, 300, 0x7FFF, -250)
    assert (last_clk.signal.edge, last_clk.signal.q, last_clk.dout) == (128, 0x000F, 2048 - 4 - 161 + 133)
    clamped = one_row(129 * 8.0 - 0.25, reset_ns=0.4)
    assert (clamped.reset.edge, clamped.reset.q, clamped.signal.edge) == (1, 0x7FFF, 129)
    assert clamped.dout == 2047


def test_bubble_costs_one_lsb():
    plain, bubbled = logic_vectors.rows_from(CHAIN, [logic_vectors.Case("plain", 171, MID, 704.2),
                                                     logic_vectors.Case("bubble", 171, MID, 704.2, bubble=3)])
    assert plain.signal.q == 0x7FFF
    assert bubbled.signal.q == 0x7FFB
    assert bubbled.dout == plain.dout + 1


def test_first_row_after_each_reset_is_not_valid():
    cases = [logic_vectors.Case(label, 171, MID, 404.3, reset_phase=phase)
             for label, phase in (("first", 0), ("second", 0), ("cut", 80), ("after", 0), ("next", 0))]
    rows = logic_vectors.rows_from(CHAIN, cases)
    assert [row.valid for row in rows] == [0, 1, 0, 0, 1]
    assert (rows[2].dout, rows[2].signal) == (0, logic_vectors.NO_STOP)
    assert rows[3].dout == rows[1].dout


def test_slow_stop_must_precede_its_sampling_edge():
    late = dataclasses.replace(CHAIN, stop_ns=(0.3, 8.0))
    with pytest.raises(logic_vectors.VectorError):
        logic_vectors.rows_from(late, [logic_vectors.Case("late", 171, MID, 404.3)])
    slow = dataclasses.replace(CHAIN, stop_ns=(15.5, 7.5))
    row = logic_vectors.rows_from(slow, [logic_vectors.Case("slow", 171, MID, 404.3)])[0]
    assert (row.reset.edge, row.reset.stop_ps, row.reset.other_ps) == (8, 15500, 7500)
    assert (row.signal.edge, row.signal.stop_ps, row.signal.other_ps) == (51, 7500, 15500)


def test_all_rows_hold_every_named_case():
    rows = logic_vectors.all_rows()
    labels = [row.label for row in rows]
    assert len(set(labels)) == len(labels)
    assert sum(label.startswith("tone_") for label in labels) == logic_vectors.TONE_ROWS
    assert labels[0] == "tone_00" and rows[0].valid == 0
    assert sum(row.clocks == 170 for row in rows) >= 3
    assert any(row.signal.edge == 128 for row in rows) and any(row.reset.edge == 128 for row in rows)
    assert any(row.flag for row in rows) and any(row.over_range for row in rows)
    assert {0, 2047} <= {row.dout for row in rows}


# VECTORS FILE

def test_line_and_round_trip(tmp_path):
    rows = logic_vectors.read(CASES / "three_rows.txt")
    assert logic_vectors.line(rows[1]) == "clkb_full 170 0 a 8 300 300 007f -250 a 42 300 300 ffff -150 668 1 1 0"
    written = logic_vectors.rows_from(CHAIN, [logic_vectors.Case("clk_stop", 171, MID, 191.75),
                                              logic_vectors.Case("clkb_full", 170, MID, 327.85),
                                              logic_vectors.Case("no_stop", 171, MID, 1100.0)])
    assert written == rows
    logic_vectors.write(rows, tmp_path / "vectors.txt")
    assert (tmp_path / "vectors.txt").read_text() == (CASES / "three_rows.txt").read_text()


@pytest.mark.parametrize("text", [
    "clk_stop 171 0 a 8 300 300 007f -250 a 24 300 300 0000 0 263 0 0\n",
    "clk_stop 171 0 b 8 300 300 007f -250 a 24 300 300 0000 0 263 0 0 0\n",
    "clk_stop 171 0 a 8 300 300 00g7 -250 a 24 300 300 0000 0 263 0 0 0\n",
    "clk_stop 171 0 a 130 300 300 007f -250 a 24 300 300 0000 0 263 0 0 0\n",
    "clk_stop 171 0 a 8 300 300 007f -250 - 0 0 0 0001 0 263 0 0 0\n",
    "clk_stop 171 0 b 7 8000 300 007f -250 a 24 300 300 0000 0 263 0 0 0\n",
    "clk_stop 171 0 a 8 300 300 007f -250 a 24 300 300 0000 0 2048 0 0 0\n",
    "clk_stop 169 0 a 8 300 300 007f -250 a 24 300 300 0000 0 263 0 0 0\n",
    "",
])
def test_garbled_vectors_fail(text):
    with pytest.raises(logic_vectors.VectorError):
        logic_vectors.parse(text)


def test_garbled_or_missing_vectors_file_fails(tmp_path):
    with pytest.raises(logic_vectors.VectorError):
        logic_vectors.read(CASES / "garbled.txt")
    with pytest.raises(logic_vectors.VectorError):
        logic_vectors.read(tmp_path / "absent.txt")


# SIMULATOR OUTPUT

def test_checking_output_lists_failures():
    rows = logic_vectors.read(CASES / "three_rows.txt")
    failures, cases, lines = logic.checking_result((CASES / "checking_failed.log").read_text(), rows)
    assert (failures, cases) == (1, 3)
    assert lines[0].startswith("FAIL case 2 clkb_full:")
    assert logic.checking_result("cases = 3\nfailures = 0\n", rows) == (0, 3, [])


@pytest.mark.parametrize("text", [
    "cases = 3\n",
    "failures = 0\n",
    "cases = 3\nfailures = 0\nfailures = 0\n",
    "cases = 2\nfailures = 0\n",
    "cases = 3\nfailures = 1\n",
    "FAIL case 2 clk_stop: dout 1 expected 2;\ncases = 3\nfailures = 1\n",
    "FAIL case 4 no_stop: dout 1 expected 2;\ncases = 3\nfailures = 1\n",
    "error: vectors line 2 is garbled\n",
    "cases = 3\nfailures = 0\nVCD info: dumpfile opened\n",
    "cases = three\nfailures = 0\n",
    "",
])
def test_garbled_checking_output_fails(text):
    rows = logic_vectors.read(CASES / "three_rows.txt")
    with pytest.raises(logic.BenchError):
        logic.checking_result(text, rows)


def test_reset_output_counts_unknown_bits():
    unknown, checks, lines = logic.reset_result((CASES / "reset_unknown.log").read_text())
    assert (unknown, checks, len(lines)) == (22, 524, 2)
    assert logic.reset_result("checks = 524\nunknown_outputs = 0\n") == (0, 524, [])


@pytest.mark.parametrize("text", [
    "checks = 524\n",
    "unknown_outputs = 0\n",
    "checks = 0\nunknown_outputs = 0\n",
    "UNKNOWN at 1 ps: dout x\nchecks = 5\nunknown_outputs = 0\n",
    "checks = 5\nunknown_outputs = 0\n$finish called at 5000\n",
    "",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_result(text)


# TESTBENCH IN ICARUS

def test_testbench_reports_a_wrong_expectation(tmp_path):
    rows = logic_vectors.read(CASES / "wrong_dout.txt")
    text = logic.simulate(logic.CHECKING_BENCH, tmp_path, [f"+vectors={CASES / 'wrong_dout.txt'}"])
    failures, cases, lines = logic.checking_result(text, rows)
    assert (failures, cases) == (1, 3)
    assert lines[0].startswith("FAIL case 2 clkb_full: dout 668 valid 1 flag 1 over_range 0 after the read")


def test_testbench_refuses_a_garbled_vectors_file(tmp_path):
    rows = logic_vectors.read(CASES / "three_rows.txt")
    text = logic.simulate(logic.CHECKING_BENCH, tmp_path, [f"+vectors={CASES / 'garbled.txt'}"])
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.checking_result(text, rows)
