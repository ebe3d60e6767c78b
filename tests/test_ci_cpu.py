import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ci_cpu  # noqa: E402


def command_run(folder, cpu, model_blocks=None):
    folder.mkdir(parents=True)
    blocks = "" if model_blocks is None else f"model_blocks_cpu_s = {model_blocks}\n"
    (folder / "command.log").write_text(f"code_lsb = 1024\n{blocks}bench_cpu_s = {cpu}\n")


def report(folder, **seconds):
    folder.mkdir(parents=True, exist_ok=True)
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))


@pytest.fixture
def tree(tmp_path):
    command_run(tmp_path / "column_adc/spec/column/tt_level_0", 120.0)
    command_run(tmp_path / "column_adc/spec/column/tt_level_16", 180.0)
    command_run(tmp_path / "column_adc/spec/noise/tt", 2.5)
    command_run(tmp_path / "column_adc/spec/staircase/tt_levels_0_120", 700.0, 150.0)
    command_run(tmp_path / "column_adc/faults/opa1_pair_tenth/run/spec/model/tt", 300.0, 100.0)
    command_run(tmp_path / "delay_chain/spec/chain/tt", 30.0)
    report(tmp_path / "column_adc", spec=900.0, faults=400.0, lock=1.0)
    report(tmp_path / "delay_chain", spec=40.0, drc=9.0, lvs=1.0)
    return tmp_path


def test_runs_by_configuration_part_and_bench(tree):
    runs = ci_cpu.bench_runs(tree)
    assert runs[("column_adc", "rows", "column")] == [(120.0, 0.0), (180.0, 0.0)]
    assert runs[("column_adc", "rows", "noise")] == [(2.5, 0.0)]
    assert runs[("column_adc", "rows", "staircase")] == [(700.0, 150.0)]
    assert runs[("column_adc", "fault opa1_pair_tenth", "model")] == [(300.0, 100.0)]
    assert runs[("delay_chain", "rows", "chain")] == [(30.0, 0.0)]


def test_table_sums_and_shows_model_block_runs_apart(tree):
    text = ci_cpu.table(tree)
    assert "| column_adc | rows | column | 2 | 150.0 | 120.0 to 180.0 | 300 | 0 |" in text
    assert "| column_adc | rows | staircase | 1 | 700.0 | 700.0 to 700.0 | 700 | 150 |" in text
    assert "bench_cpu_total_s = 1332" in text
    assert "model_blocks_cpu_total_s = 250" in text
    assert "alone_checks_s = 11" in text
    assert "estimate" not in text


def test_two_core_figure_scales_the_sum(tree):
    # 1332.5 s scaled by 0.8, over two cores, plus 11 s of checks that run alone
    assert "estimate_2_cores_s = 544" in ci_cpu.table(tree, scale=0.8)
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.table(tree, scale=0.0)


def test_lowest_and_highest_in_either_order(tmp_path):
    command_run(tmp_path / "a/spec/column/tt_1", 50.0)
    command_run(tmp_path / "a/spec/column/tt_2", 20.0)
    report(tmp_path / "a", spec=1.0)
    assert "| 2 | 35.0 | 20.0 to 50.0 | 70 | 0 |" in ci_cpu.table(tmp_path)
    (tmp_path / "a/spec/column/tt_1/command.log").write_text("bench_cpu_s = 20\n")
    (tmp_path / "a/spec/column/tt_2/command.log").write_text("bench_cpu_s = 50\n")
    assert "| 2 | 35.0 | 20.0 to 50.0 | 70 | 0 |" in ci_cpu.table(tmp_path)


@pytest.mark.parametrize("text", ["code_lsb = 1\n", "bench_cpu_s = fast\n", "bench_cpu_s = -3\n",
                                  "bench_cpu_s = 1\nbench_cpu_s = 2\n",
                                  "model_blocks_cpu_s = 5\nbench_cpu_s = 2\n",
                                  "model_blocks_cpu_s = x\nbench_cpu_s = 2\n"])
def test_a_command_without_one_readable_cpu_fails(tree, text):
    (tree / "column_adc/spec/column/tt_level_0/command.log").write_text(text)
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tree)


def test_a_run_without_its_own_cpu_fails(tree):
    (tree / "column_adc/spec/noise/ff_hot").mkdir()
    with pytest.raises(ci_cpu.CostError):
        ci_cpu.bench_runs(tree)
    # ngspice's analysis time is wall-clock time, never taken as CPU
    (tree / "column_adc/spec/noise/ff_hot/run.log").write_text("Total analysis time (seconds) = 2.5\n")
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
