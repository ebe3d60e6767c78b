import pathlib
import sys
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import staircase  # noqa: E402
import simulation  # noqa: E402


def front_end_log(reset=(44.5e-9, 44.6e-9, 44.8e-9), signal=(44.4e-9, 44.5e-9, 44.7e-9), tap_step=0.5e-9, skip=None):
    """A front-end log with out, start and the chain input after each ramp crossing, and tap k at
    k * tap_step after the chain input."""
    lines = ["Circuit: front-end delays"]
    for conversion, times in enumerate((reset, signal)):
        lines.append("crossings {} {}".format(conversion, " ".join(f"{time:.6e}" for time in times)))
        for tap in range(1, 17):
            if (conversion, tap) == skip:
                continue
            lines.append(f"tap {conversion} {tap} {tap * tap_step:.6e}")
    return "\n".join(lines) + "\n"


def test_front_end_delays_from_the_crossings():
    found = model.crossing_delays(front_end_log())
    assert found["comparator_rst_ns"] == pytest.approx(44.5)
    assert found["trip_rst_ns"] == pytest.approx(44.6)
    assert found["comparator_sig_ns"] == pytest.approx(44.4)
    assert found["trip_sig_ns"] == pytest.approx(44.5)
    assert found["taps_ns"][0] == pytest.approx(0.5)
    assert found["taps_ns"][15] == pytest.approx(8.0)


def test_taps_are_averaged_over_both_conversions():
    log = front_end_log().replace(f"tap 1 16 {8e-9:.6e}", f"tap 1 16 {8.2e-9:.6e}")
    assert model.crossing_delays(log)["taps_ns"][15] == pytest.approx(8.1)


def test_start_may_cross_before_out():
    found = model.crossing_delays(front_end_log(reset=(44.6e-9, 44.5e-9, 44.8e-9)))
    assert found["trip_rst_ns"] == pytest.approx(44.5)
    assert found["comparator_rst_ns"] == pytest.approx(44.6)


@pytest.mark.parametrize("log", [
    front_end_log(skip=(1, 7)),
    front_end_log(reset=(-1, -1, -1)),
    front_end_log(signal=(44.4e-9, 44.8e-9, 44.7e-9)),
    front_end_log().replace(f"tap 0 9 {4.5e-9:.6e}", "tap 0 9 -1"),
    front_end_log().replace("crossings 1 ", "crossings 1 x"),
    front_end_log().replace("tap 0 3 ", "tap 0 3 fast "),
    "no crossings at all\n",
])
def test_garbled_front_end_logs_fail(log):
    with pytest.raises(simulation.SimulationError):
        model.crossing_delays(log)


def stops(arm_clk, arm_clkb):
    return {"clk": {"arm_ns": arm_clk, "arm_bracket_ns": (0.05, 0.65), "delta_ns": 0.12, "stop_ns": 0.13},
            "clkb": {"arm_ns": arm_clkb, "arm_bracket_ns": (0.1, 0.3), "delta_ns": 0.11, "stop_ns": 0.14}}


def test_parameters_average_taps_and_sort_levels():
    trips = {1840: dict(model.crossing_delays(front_end_log()), trip_rst_ns=45.0, trip_sig_ns=44.9),
             48: dict(model.crossing_delays(front_end_log(tap_step=0.4e-9)), trip_rst_ns=44.0, trip_sig_ns=43.9)}
    values = model.parameters(trips, stops(0.2, 0.21), 93.0)
    assert values["taps_ns"][15] == pytest.approx((8.0 + 6.4) / 2)
    assert values["trip_ns"] == [[48, 44.0, 43.9], [1840, 45.0, 44.9]]
    assert values["arm_ns"] == [0.2, 0.21]
    assert values["delta_ns"] == [0.12, 0.11]
    assert values["stop_ns"] == [0.13, 0.14]


# STAIRCASE LINES

def test_levels_keep_their_order():
    assert staircase.levels_from("0 120 240") == [0, 120, 240]
    assert staircase.levels_from(" 1800  0 ") == [1800, 0]


@pytest.mark.parametrize("text", [None, "", "0 120 x", "0,120", "0 -120", "0 12.5", "0 120 0"])
def test_garbled_levels_fail(text):
    with pytest.raises(ValueError):
        staircase.levels_from(text)


def test_header_loses_only_the_levels_parameter():
    header = "* tt levels=0 1800\n.param vdd=3.3\n.param levels=0 1800\n.param vddl=1.2\n"
    assert staircase.without_levels(header) == "* tt levels=0 1800\n.param vdd=3.3\n.param vddl=1.2\n"


def test_points_read_each_level_line():
    text = ("bench: column rows\nvctrl_v = 0.625\n"
            + staircase.POINT.format(level=120, transistors=121, model=120) + "\nagreement_lsb = 1\n"
            + staircase.POINT.format(level=0, transistors=0, model=-1) + "\nagreement_lsb = 1\n")
    assert staircase.points(text) == [(120, 121, 120), (0, 0, -1)]


@pytest.mark.parametrize("line", ["level 120: transistors 121", "level 120: transistors x, model 120",
                                  "level 120: model 120, transistors 121"])
def test_garbled_level_lines_fail(line):
    with pytest.raises(ValueError):
        staircase.points(f"vctrl_v = 0.6\n{line}\n")


# TWO ROWS AT A TIME

class FakeColumn:
    pass


def fake_build(offset=0):
    column = FakeColumn()
    column.offset = offset
    return column


def test_rows_come_out_in_the_order_of_levels(monkeypatch):
    monkeypatch.setattr(staircase, "model_code", lambda column, level: level + column.offset)
    finished = []

    def row(level):
        # the later level finishes first
        time.sleep(0.05 if level == 0 else 0.0)
        finished.append(level)
        return level + 1

    found = list(staircase.convert([0, 120, 240], row, lambda: fake_build(2), workers=3))
    assert found == [(0, 1, 2), (120, 121, 122), (240, 241, 242)]
    assert finished[-1] == 0


def test_a_failed_row_gives_the_rows_that_ran_then_fails(monkeypatch):
    monkeypatch.setattr(staircase, "model_code", lambda column, level: level)
    started = []

    def row(level):
        started.append(level)
        if level == 120:
            raise simulation.SimulationError("row failed")
        time.sleep(0.2 if level > 120 else 0.0)
        return level

    found = []
    with pytest.raises(simulation.SimulationError):
        for point in staircase.convert([0, 120, 240, 360, 480, 600], row, fake_build, workers=1):
            found.append(point)
    # 240 was running when 120 failed and still prints, the rest never start
    assert found == [(0, 0, 0), (240, 240, 240)]
    assert started == [0, 120, 240]


def test_a_failed_model_build_fails():
    def build():
        raise simulation.SimulationError("no front-end run")

    with pytest.raises(simulation.SimulationError):
        list(staircase.convert([0, 120], lambda level: level, build, workers=2))
