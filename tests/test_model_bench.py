import pathlib
import sys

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


def test_staircase_moves_each_clock_to_its_own_bracket_end():
    trips = {360: model.crossing_delays(front_end_log())}
    for ends, expected in (((0, 1), (0.05, 0.3)), ((1, 0), (0.65, 0.1))):
        column = staircase.column_at(trips, stops(0.2, 0.2), ends)
        assert column.chain.arm_ns == pytest.approx(expected)


# ARM WINDOW SEARCH

def brackets(clk_ps, clkb_ps):
    return {"clk": {"arm_bracket_ns": (clk_ps[0] * 1e-3, clk_ps[1] * 1e-3)},
            "clkb": {"arm_bracket_ns": (clkb_ps[0] * 1e-3, clkb_ps[1] * 1e-3)}}


def test_narrow_needs_every_bracket_under_8_ps():
    assert model.narrow(brackets((206.0, 213.0), (203.0, 210.5)))
    assert not model.narrow(brackets((206.0, 214.5), (203.0, 210.5)))
    assert not model.narrow(brackets((206.0, 213.0), (203.0, 211.5)))
    assert not model.narrow(brackets((206.0, 222.0), (203.0, 210.5)))


def test_proven_window_passes():
    model.proven(brackets((206.0, 213.0), (311.0, 318.0)))


@pytest.mark.parametrize("stops", [
    brackets((50.0, 57.0), (203.0, 210.5)),
    brackets((206.0, 213.0), (7495.0, 7500.0)),
    brackets((206.0, 214.5), (203.0, 210.5)),
    brackets((203.0, 210.5), (206.0, 222.0)),
    {"clk": brackets((206.0, 213.0), (203.0, 210.5))["clk"]},
])
def test_unproven_window_fails(stops):
    with pytest.raises(simulation.SimulationError):
        model.proven(stops)


@pytest.fixture
def short_conversions(monkeypatch):
    """Placement and timing runs of a stop generator whose arm window per edge is set by the test.
    Each run's aimed leads are recorded."""
    delay, offset = 0.8e-9, 2e-12
    windows, aims = {}, []

    def placement(folder, header, netlist, vctrl, vdd):
        return {"clkb": {"stop_edge": "clk", "delta": 110e-12, "stop_delay": 130e-12, "clock_offset": offset,
                         "delay": delay},
                "clk": {"stop_edge": "clkb", "delta": 120e-12, "stop_delay": 129e-12, "clock_offset": offset,
                        "delay": delay}}

    def timing_run(folder, name, header, netlist, vctrl, vdd, flips):
        found, leads = [], {}
        for index, (target, start) in enumerate(flips):
            edge_time = model.edge.FIRST_BASE + model.edge.CONVERSION * index + model.edge.TARGETS[target] + offset
            lead = edge_time - (start + delay)
            leads[target] = lead
            found.append({"lead": lead, "caught": lead > windows[target]})
        aims.append(leads)
        return found

    monkeypatch.setattr(model.edge, "placement", placement)
    monkeypatch.setattr(model.edge, "timing_run", timing_run)
    return windows, aims


def search():
    stops = model.stop_generator(None, "", "", 0.6, 3.3, model.WINDOW_STEPS, model.WINDOW_RANGE, model.narrow,
                                 model.WINDOW_FIRST_AIM)
    model.proven(stops)
    return stops


@pytest.mark.parametrize("clk, clkb", [(180e-12, 320e-12), (320e-12, 180e-12)])
def test_window_search_finds_each_edge_in_seven_runs(short_conversions, clk, clkb):
    windows, aims = short_conversions
    windows.update(clk=clk, clkb=clkb)
    stops = search()
    assert len(aims) == 7
    assert aims[0]["clk"] == pytest.approx(515.625e-12, abs=1e-15)
    assert aims[0]["clkb"] == pytest.approx(515.625e-12, abs=1e-15)
    for name, window in windows.items():
        low, high = stops[name]["arm_bracket_ns"]
        assert low < window * 1e9 < high
        assert high - low < 8e-3
        assert stops[name]["arm_ns"] == pytest.approx(window * 1e9, abs=4e-3)
    assert stops["clk"]["delta_ns"] == pytest.approx(0.11)
    assert stops["clkb"]["delta_ns"] == pytest.approx(0.12)


def test_window_search_follows_its_range_above_the_first_aim(short_conversions):
    windows, aims = short_conversions
    windows.update(clk=957e-12, clkb=200e-12)
    stops = search()
    assert len(aims) == 11
    low, high = stops["clk"]["arm_bracket_ns"]
    assert low < 0.957 < high


@pytest.mark.parametrize("window", [30e-12, 7.6e-9])
def test_window_outside_the_range_fails(short_conversions, window):
    windows, _ = short_conversions
    windows.update(clk=window, clkb=200e-12)
    with pytest.raises(simulation.SimulationError):
        search()
