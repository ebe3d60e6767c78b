import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import delay_table  # noqa: E402


def output(rows):
    return "\n".join(["Circuit: delay stage table"] + [f"row {' '.join(str(v) for v in row)}" for row in rows])


def full(rise=(1.0e-9, 1.5e-9), fall=(3.0e-9, 3.2e-9), current=-2e-6):
    return [(vc, rise[0], rise[1], fall[0], fall[1], current) for vc in delay_table.VCTRL]


def test_known_delays():
    rows = delay_table.stage_delays(output(full()), "tt")
    vc, rise, fall, current = rows[0]
    assert vc == delay_table.VCTRL[0]
    assert rise == pytest.approx(500e-12, abs=1e-15)
    assert fall == pytest.approx(200e-12, abs=1e-15)
    assert current == pytest.approx(2e-6)


def test_rise_and_fall_are_not_swapped():
    rows = delay_table.stage_delays(output(full(rise=(1.0e-9, 1.2e-9), fall=(3.0e-9, 3.7e-9))), "tt")
    assert rows[0][1] == pytest.approx(200e-12, abs=1e-15)
    assert rows[0][2] == pytest.approx(700e-12, abs=1e-15)


def test_stage_that_never_switched_is_blank():
    rows = full()
    rows[3] = (rows[3][0], -1, -1, 3.0e-9, 3.2e-9, -2e-6)
    parsed = delay_table.stage_delays(output(rows), "tt")
    assert parsed[3][1] is None
    assert delay_table.picoseconds(parsed[3][1]) == ""
    assert delay_table.picoseconds(parsed[0][1]) == "500.0"


def test_garbled_row_fails():
    text = output(full()).replace("row 0.4", "row 0.4 oops", 1)
    with pytest.raises(SystemExit):
        delay_table.stage_delays(text, "tt")


def test_missing_rows_fail():
    with pytest.raises(SystemExit):
        delay_table.stage_delays(output(full()[:-1]), "tt")


def test_empty_output_fails():
    with pytest.raises(SystemExit):
        delay_table.stage_delays("Error: no such vector", "tt")


def test_deck_follows_process_temperature_and_supply():
    found = delay_table.stage_lines(delay_table.CELL.read_text())
    text = delay_table.deck(("ss", 85, 1.08), found)
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "\n.temp 85\n" in text
    assert "Vvddl vddl 0 1.08\n" in text
    assert "v(t2)=0.54 rise=1" in text
    assert len(delay_table.PROCESSES) * len(delay_table.TEMPERATURES) * len(delay_table.SUPPLIES) == 27
