import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests/cases/measure"))
import convergence  # noqa: E402
import write_cases  # noqa: E402

T0, VDD, VDDL = 160e-9, 3.3, 1.2
LOG = "Total analysis time (seconds) = 91.5\nTransient timepoints = 12825\n"


def row(folder, shift=0.0, code=1024, events=None):
    """A column row whose events lie at known times, each moved by shift."""
    times = {"flip_rst": T0 + 652.4e-9, "start_rst": T0 + 653.1e-9, "tap16_rst": T0 + 661.4e-9,
             "stop_rst": T0 + 664.2e-9, "flip_sig": T0 + 2220.5e-9, "start_sig": T0 + 2221.2e-9,
             "tap16_sig": T0 + 2229.5e-9, "stop_sig": T0 + 2232.3e-9}
    times.update(events or {})
    times = {name: time + shift for name, time in times.items()}
    waves = {
        "v(out)": [(0.0, 0.0)] + write_cases.edge(times["flip_rst"], 0, VDD, True)
        + write_cases.edge(T0 + 1600e-9, 0, VDD, False) + write_cases.edge(times["flip_sig"], 0, VDD, True),
        "v(start)": [(0.0, 0.0)] + write_cases.edge(times["start_rst"], 0, VDDL, True)
        + write_cases.edge(T0 + 1602e-9, 0, VDDL, False) + write_cases.edge(times["start_sig"], 0, VDDL, True),
        "v(xcol.tap16)": [(0.0, 0.0)] + write_cases.edge(times["tap16_rst"], 0, VDDL, True)
        + write_cases.edge(T0 + 1612e-9, 0, VDDL, False) + write_cases.edge(times["tap16_sig"], 0, VDDL, True),
        "v(qa)": [(0.0, 0.0)] + write_cases.edge(times["stop_rst"], 0, VDDL, True)
        + write_cases.edge(T0 + 1669e-9, 0, VDDL, False),
        "v(qb)": [(0.0, 0.0)] + write_cases.edge(times["stop_sig"], 0, VDDL, True),
    }
    for bit in range(11):
        waves[f"v(d{bit})"] = write_cases.steps(0.0, [(T0 + 2724e-9, VDDL if code >> bit & 1 else 0.0)])
    corners = {0.0, T0 + 2760e-9, *(time for points in waves.values() for time, _ in points)}
    grid = np.array(sorted({round(time, 15) for time in corners}))
    columns = [(name, write_cases.piecewise(points)[1](grid)) for name, points in waves.items()]
    folder = pathlib.Path(folder)
    write_cases.write_table(folder / "column_row.txt", "time", grid, columns)
    write_cases.write_values(folder / "column_settings.txt", {"t0": T0, "level": 1024, "vdd": VDD, "vddl": VDDL,
                                                                "tcross_rst": 648e-9, "tcross_sig": 1637.5e-9})
    (folder / "run.log").write_text(LOG)
    return folder


def test_known_events_and_code(tmp_path):
    events, code = convergence.run_events(row(tmp_path / "a"))
    assert code == 1024
    assert events["flip_rst"] == pytest.approx(T0 + 652.4e-9, abs=1e-13)
    assert events["start_sig"] == pytest.approx(T0 + 2221.2e-9, abs=1e-13)
    assert events["tap16_sig"] == pytest.approx(T0 + 2229.5e-9, abs=1e-13)
    assert events["stop_rst"] == pytest.approx(T0 + 664.2e-9, abs=1e-13)
    assert events["stop_sig"] == pytest.approx(T0 + 2232.3e-9, abs=1e-13)


def test_largest_difference_is_found_in_both_orders(tmp_path):
    reference = convergence.run_events(row(tmp_path / "reference"))
    early_stop = convergence.run_events(row(tmp_path / "early", events={"stop_sig": T0 + 2232.288e-9}))
    late_flip = convergence.run_events(row(tmp_path / "late", events={"flip_rst": T0 + 652.407e-9}))
    difference, name, same = convergence.compare(reference, early_stop)
    assert (round(difference * 1e12, 1), name, same) == (12.0, "stop_sig", True)
    difference, name, _ = convergence.compare(reference, late_flip)
    assert (round(difference * 1e12, 1), name) == (7.0, "flip_rst")
    both = convergence.run_events(row(tmp_path / "both", events={"stop_sig": T0 + 2232.288e-9,
                                                                 "flip_rst": T0 + 652.407e-9}))
    assert convergence.compare(reference, both)[1] == "stop_sig"
    both = convergence.run_events(row(tmp_path / "other", events={"stop_sig": T0 + 2232.305e-9,
                                                                  "flip_rst": T0 + 652.38e-9}))
    assert convergence.compare(reference, both)[1] == "flip_rst"


def test_a_different_code_is_reported(tmp_path):
    reference = convergence.run_events(row(tmp_path / "reference"))
    assert convergence.compare(reference, convergence.run_events(row(tmp_path / "off", code=1023)))[2] is False


def test_table_lists_cost_and_difference(tmp_path):
    text = convergence.table(row(tmp_path / "reference"), [row(tmp_path / "coarse", shift=4e-12)])
    lines = text.splitlines()
    assert lines[2].startswith("| reference | 12,825 | 92 | 0.0 |")
    assert lines[3].startswith("| coarse | 12,825 | 92 | 4.0 |")


def test_missing_event_fails(tmp_path):
    folder = row(tmp_path / "a")
    text = (folder / "column_row.txt").read_text().replace("v(qb)", "v(qx)")
    (folder / "column_row.txt").write_text(text)
    with pytest.raises(convergence.measure.MeasurementError):
        convergence.run_events(folder)


def test_log_without_cost_fails(tmp_path):
    with pytest.raises(convergence.measure.MeasurementError):
        convergence.solver_cost("Transient timepoints = garbled\n")
    with pytest.raises(convergence.measure.MeasurementError):
        convergence.table(row(tmp_path / "reference"), [tmp_path / "nothing"])
