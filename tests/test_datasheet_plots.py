import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402

CASES = ROOT / "tests/cases/staircase"


def test_two_level_runs_give_two_points_a_corner():
    rows = datasheet_plots.staircase(CASES / "two_levels")
    assert sorted(rows) == [("ff_hot", 0.0, 1.0, 0.0), ("ff_hot", 1800.0, 1799.0, 1800.0),
                            ("tt", 0.0, 0.0, 0.0), ("tt", 1800.0, 1801.0, 1800.0)]


def test_a_garbled_level_line_fails():
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.staircase(CASES / "garbled")


def test_a_run_that_printed_fewer_levels_than_its_name_fails(tmp_path):
    shutil.copytree(CASES / "two_levels", tmp_path / "spec")
    log = tmp_path / "spec/staircase/tt_levels_0_1800/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("level 1800")))
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.staircase(tmp_path / "spec")


def test_missing_runs_or_logs_fail(tmp_path):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.staircase(tmp_path)
    (tmp_path / "staircase/tt_levels_0_1800").mkdir(parents=True)
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.staircase(tmp_path)
