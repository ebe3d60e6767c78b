import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases/crossings"


def test_worst_is_the_highest_against_a_maximum_in_either_order():
    assert crossings.worst([51.5, 77.5], None, 122) == 77.5
    assert crossings.worst([77.5, 51.5], None, 122) == 77.5


def test_worst_is_the_lowest_against_a_minimum_in_either_order():
    assert crossings.worst([93.5, 103.7], 60, None) == 93.5
    assert crossings.worst([103.7, 93.5], 60, None) == 93.5


def test_meets_holds_each_bound_on_its_own_side():
    assert crossings.meets(122, None, 122)
    assert not crossings.meets(122.1, None, 122)
    assert not crossings.meets(59.9, 60, None)
    assert crossings.meets(60, 60, None)


def test_values_reads_corner_and_level():
    records = crossings.values(CASES / "run")
    assert ("function", "ss_hot", "ss_hot level=48", 1.0, "schematic") in records
    assert ("az_stability", "ff_cold", "ff_cold", 94.5681, "schematic") in records


def test_table_marks_a_miss_and_a_crossing_not_run():
    records = crossings.values(CASES / "run")
    text = crossings.table(records, crossings.limits(), ["ss_hot", "ff_cold", "ff_hot_low"])
    assert "**2.5 (missed)**" in text
    assert "not run" in text
    assert "typical corner" not in text


def test_missing_run_fails():
    with pytest.raises(SystemExit):
        crossings.values(CASES / "absent")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        crossings.values(CASES / "garbled")


def test_netlists_names_the_drawn_block(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/delay_chain.spice").write_text("")
    (tmp_path / "netlists/comparator.schematic.spice").write_text("")
    assert crossings.netlists([tmp_path]) == "the extracted netlist of delay_chain and the other blocks' schematics"


def test_netlists_of_schematics_alone(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/comparator.schematic.spice").write_text("")
    assert crossings.netlists([tmp_path]) == "the schematic netlists"


def command_log(folder, bench, where, text):
    path = folder / "spec" / bench / where / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_command_values_read_each_run_and_list_the_failed(tmp_path):
    command_log(tmp_path, "chain", "ff_cold", "vctrl_v = 0.55\ninl_ps = 16.8\nspan_ns = 7.99\n")
    command_log(tmp_path, "chain", "ff_hot_low", "inl_ps = 18.5\n")
    command_log(tmp_path, "edge", "ff_hot_low_temp_85", "code_error_lsb = 0.402\ncode_error_lsb = 0.598\n")
    command_log(tmp_path, "chain", "ss_hot", "error: the chain input never rises\n")
    found, failed = crossings.command_values(tmp_path, ["ss_hot", "ff_cold", "ff_hot_low", "ff_hot"])
    assert ("chain_inl", "ff_cold", "ff_cold", 16.8, "") in found
    assert ("edge_codes", "ff_hot_low", "ff_hot_low_temp_85", 0.598, "") in found
    assert [record for record in found if record[0] == "edge_codes"] == [
        ("edge_codes", "ff_hot_low", "ff_hot_low_temp_85", 0.402, ""),
        ("edge_codes", "ff_hot_low", "ff_hot_low_temp_85", 0.598, "")]
    assert failed == ["chain ss_hot"]
    assert crossings.worst([record[3] for record in found if record[0] == "edge_codes"], None, 1) == 0.598


def test_command_values_of_an_unknown_crossing_or_garbled_value_fail(tmp_path):
    command_log(tmp_path, "chain", "tt", "inl_ps = 16.8\n")
    with pytest.raises(SystemExit):
        crossings.command_values(tmp_path, ["ss_hot"])
    command_log(tmp_path, "chain", "ss_hot", "inl_ps = lots\n")
    with pytest.raises(SystemExit):
        crossings.command_values(tmp_path, ["ss_hot", "tt"])
