import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ci_cpu  # noqa: E402


def command_run(folder, cpu):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"code_lsb = 1024\nbench_cpu_s = {cpu}\n")


def deck_run(folder, *analysis):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"Total analysis time (seconds) = {seconds}\n" for seconds in analysis))


def report(folder, **seconds):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))


@pytest.fixture
def tree(tmp_path):
    command_run(tmp_path / "column_adc/spec/column/tt_level_0", 120.0)
    command_run(tmp_path / "column_adc/spec/column/tt_level_16", 180.0)
    deck_run(tmp_path / "column_adc/spec/noise/tt", 0.5, 2.5)
    command_run(tmp_path / "column_adc/faults/opa1_pair_tenth/run/spec/model/tt", 300.0)
    command_run(tmp_path / "delay_chain/spec/chain/tt", 30.0)
    report(tmp_path / "column_adc", spec=900.0, faults=400.0, lock=1.0)
    report(tmp_path / "delay_chain", spec=40.0, drc=9.0, lvs=1.0)
    return tmp_path


def test_runs_by_configuration_part_and_bench(tree):
    runs = ci_cpu.bench_runs(tree)
    assert runs[("column_adc", "rows", "column")] == [120.0, 180.0]
    assert runs[("column_adc", "rows", "noise")] == [2.5]
    assert runs[("column_adc", "fault opa1_pair_tenth", "model")] == [300.0]
    assert runs[("delay_chain", "rows", "chain")] == [30.0]


def test_table_sums_and_estimates_two_cores(tree):
    text = ci_cpu.table(tree)
    assert "| column_adc | rows | column | 2 | 150.0 | 120.0 to 180.0 | 300 |" in text
    assert "bench_cpu_total_s = 632" in text
    assert "alone_checks_s = 11" in text
    # 632 s over two cores plus 11 s of checks that run alone
    assert "estimate_2_cores_s = 327" in text


def test_lowest_and_highest_in_either_order(tmp_path):
    command_run(tmp_path / "a/spec/column/tt_1", 50.0)
    command_run(tmp_path / "a/spec/column/tt_2", 20.0)
    report(tmp_path / "a", spec=1.0)
    assert "| 2 | 35.0 | 20.0 to 50.0 | 70 |" in ci_cpu.table(tmp_path)
    (tmp_path / "a/spec/column/tt_1/command.log").write_text("bench_cpu_s = 20\n")
    (tmp_path / "a/spec/column/tt_2/command.log").write_text("bench_cpu_s = 50\n")
    assert "| 2 | 35.0 | 20.0 to 50.0 | 70 |" in ci_cpu.table(tmp_path)


@pytest.mark.parametrize("text", ["code_lsb = 1\n", "bench_cpu_s = fast\n", "bench_cpu_s = -3\n",
                                  "bench_cpu_s = 1\nbench_cpu_s = 2\n"])
def test_a_command_without_one_readable_cpu_fails(tree, text):
    (tree / "column_adc/spec/column/tt_level_0/command.log").write_text(text)
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tree)


def test_a_deck_without_analysis_time_or_logs_fails(tree):
    (tree / "column_adc/spec/noise/ff_hot").mkdir()
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tree)
    (tree / "column_adc/spec/noise/ff_hot").rmdir()
    (tree / "column_adc/spec/noise/tt/run.log").write_text("noise done\n")
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tree)


def test_missing_or_garbled_report_fails(tree):
    (tree / "delay_chain/report.json").write_text("{garbled")
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.table(tree)
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.alone_seconds(tree / "nothing")


def test_no_runs_fails(tmp_path):
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tmp_path)
