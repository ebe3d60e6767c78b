import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import edge  # noqa: E402
import edge_sweep  # noqa: E402
import simulation  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# COMPARATOR SOURCE AND PLACEMENT

def test_rising_edge_has_a_corner_every_50_ps():
    points = edge.rising(100e-9, 3.3)
    assert len(points) == 41
    assert points[0] == (100e-9, 0.0)
    assert points[-1][0] == pytest.approx(102e-9)
    assert points[-1][1] == pytest.approx(3.3)
    assert points[1][0] - points[0][0] == pytest.approx(50e-12)
    assert points[20][1] == pytest.approx(1.65)


def test_comparator_source_orders_edges_and_holds_the_last_level():
    line = edge.comparator_source(3.3, rises=[50e-9], falls=[20e-9], end=60e-9)
    assert line.startswith("Vin in_src 0 pwl(0.00000n 0 1.00000n 3.3 20.00000n 3.3 22.00000n 0 50.00000n 0 ")
    assert line.endswith("52.00000n 3.3 60.00000n 3.3)")


def test_comparator_source_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        edge.comparator_source(3.3, rises=[21e-9], falls=[20e-9], end=60e-9)


def test_flip_source_time_moves_earlier_with_lead_and_delay():
    start = edge.flip_source_time(2016e-9, 3e-12, 770e-12)
    assert start == pytest.approx(2016e-9 + 3e-12 - 50e-12 - 770e-12, abs=1e-16)
    assert edge.flip_source_time(2016e-9, 3e-12, 870e-12) == pytest.approx(start - 100e-12, abs=1e-16)
    assert edge.flip_source_time(2016e-9, 3e-12, 770e-12, lead=100e-12) == pytest.approx(start - 50e-12, abs=1e-16)


# CONVERSION LINES

def test_conversions_read_every_field():
    found = edge.conversions((CASES / "edge_timing.log").read_text())
    assert len(found) == 2
    assert found[1]["index"] == 1
    assert found[1]["t_qa"] == -1
    assert found[1]["t_qb"] == pytest.approx(152.098e-9)
    assert found[0]["ones"] == 15


@pytest.mark.parametrize("line", ["conversion 0 7.1E-08 7.2E-08 1 1 15", "conversion 0 7.1E-08 x 8E-08 8E-08 8E-08 7E-08 8E-08 8E-08 1 1 15"])
def test_garbled_conversion_line_fails(line):
    with pytest.raises(simulation.SimulationError):
        edge.conversions(line + "\n")


# CODES FROM BITS

def test_code_of_a_cnt_clk_stop():
    # stopped by the CNT_CLK edge 32 ns after the start: k = 2, h = 0
    assert edge.code(48e-9, True, False, 15, 80.1e-9, -1) == 49


def test_code_of_a_cnt_clkb_stop():
    # stopped by the CNT_CLKb edge 24 ns after the start: k = 1, h = 1
    assert edge.code(48e-9, False, True, 7, -1, 72.1e-9) == 41


def test_code_takes_the_flip_flop_that_set_first():
    # qb also set 8 ns after qa: a CNT_CLK stop, k = 2
    assert edge.code(48e-9, True, True, 15, 80.1e-9, 88.09e-9) == 49
    # qa also set 8 ns after qb: a CNT_CLKb stop, k = 1
    assert edge.code(48e-9, True, True, 1, 80.08e-9, 72.08e-9) == 47


def test_a_set_flip_flop_without_its_rise_fails():
    with pytest.raises(simulation.SimulationError):
        edge.code(48e-9, True, False, 15, -1, -1)


def test_code_without_a_stop_is_none():
    assert edge.code(48e-9, False, False, 0, -1, -1) is None


def test_stop_before_the_start_fails():
    with pytest.raises(simulation.SimulationError):
        edge.code(48e-9, True, False, 3, 47e-9, -1)


def test_stopping_edge_inverts_the_code():
    assert edge.stopping_edge(48e-9, 49, 15) == pytest.approx(80e-9)
    assert edge.stopping_edge(48e-9, 41, 7) == pytest.approx(72e-9)
    with pytest.raises(ValueError):
        edge.stopping_edge(48e-9, 40, 7)


# ONE SHORT CONVERSION

def test_reading_of_a_missed_cnt_clkb_edge():
    conversion = edge.conversions((CASES / "edge_timing.log").read_text())[0]
    found = edge.reading(conversion, "clkb")
    assert found["code"] == 49
    assert not found["caught"]
    assert found["stop_edge"] == "clk"
    assert found["lead"] == pytest.approx(72.0012e-9 - 71.9274e-9, abs=1e-15)
    assert found["clock_offset"] == pytest.approx(1.2e-12, abs=1e-15)
    # stop path 80.0027 -> 80.3240 ns, chain input 71.9274 -> 72.1643 ns
    assert found["stop_path"] == pytest.approx(321.3e-12, abs=1e-15)
    assert found["delta"] == pytest.approx(321.3e-12 - 236.9e-12, abs=1e-15)


def test_reading_of_a_missed_cnt_clk_edge():
    conversion = edge.conversions((CASES / "edge_timing.log").read_text())[1]
    found = edge.reading(conversion, "clk")
    assert found["code"] == 65
    assert not found["caught"]
    assert found["stop_edge"] == "clkb"
    assert found["lead"] == pytest.approx(75e-12, abs=1e-15)
    assert found["delta"] == pytest.approx(152.314e-9 - 152.001e-9 - (144.165e-9 - 143.927e-9), abs=1e-15)


def test_reading_of_a_caught_edge_with_both_flip_flops_set():
    conversion = dict(edge.conversions((CASES / "edge_timing.log").read_text())[0])
    conversion.update(t_start=71.8127e-9, t_rstop=71.9815e-9, t_qa=80.0763e-9, t_qb=72.0798e-9,
                      t_stopb=72.2268e-9, qa=1, qb=1, ones=1)
    found = edge.reading(conversion, "clkb")
    assert found["code"] == 47
    assert found["caught"]
    assert found["stop_edge"] == "clkb"
    assert found["delta"] == pytest.approx(225.6e-12 - 168.8e-12, abs=1e-15)


def test_reading_of_a_caught_edge():
    conversion = dict(edge.conversions((CASES / "edge_timing.log").read_text())[0])
    conversion.update(t_start=71.7e-9, t_rstop=71.94e-9, qa=0, qb=1, t_qa=-1, t_qb=72.1e-9, t_stopb=72.32e-9, ones=0)
    found = edge.reading(conversion, "clkb")
    assert found["code"] == 48
    assert found["caught"]
    assert found["stop_edge"] == "clkb"


def test_reading_without_a_start_fails():
    conversion = dict(edge.conversions((CASES / "edge_timing.log").read_text())[0], t_start=-1)
    with pytest.raises(simulation.SimulationError):
        edge.reading(conversion, "clkb")


# ARM WINDOW

def test_bracket_takes_the_longest_miss_and_shortest_catch():
    tried = [(50e-12, False), (400e-12, True), (200e-12, False), (300e-12, True)]
    assert edge.bracket(tried) == (200e-12, 300e-12)
    assert edge.bracket(list(reversed(tried))) == (200e-12, 300e-12)
    assert edge.bracket([]) == edge.WINDOW_RANGE


def test_bracket_refuses_a_catch_below_a_miss():
    with pytest.raises(simulation.SimulationError):
        edge.bracket([(300e-12, False), (200e-12, True)])


def test_window_search_keeps_the_two_edges_apart():
    windows = {"clk": 180e-12, "clkb": 260e-12}

    def run(aims):
        return {target: (lead + 1e-12, lead + 1e-12 > windows[target]) for target, lead in aims.items()}

    found = edge_sweep.window_search(run)
    for target, (low, high) in found.items():
        assert low < windows[target] < high
        assert high - low < 6e-12


def test_window_search_fails_outside_its_range():
    with pytest.raises(simulation.SimulationError):
        edge_sweep.window_search(lambda aims: {target: (lead, True) for target, lead in aims.items()})
    with pytest.raises(simulation.SimulationError):
        edge_sweep.window_search(lambda aims: {target: (lead, False) for target, lead in aims.items()})


# SWEEP ERRORS

def reading(start, code, lead=0.0):
    return {"start": start, "code": code, "lead": lead}


def test_errors_against_the_reference():
    rows = edge_sweep.errors([reading(24.0e-9, 49), reading(23.9e-9, 48)], reading(20.25e-9, 41))
    # ideal = 41 + (24.0 - 20.25)/0.5 = 48.5
    assert rows[0]["ideal"] == pytest.approx(48.5)
    assert rows[0]["error"] == pytest.approx(0.5)
    assert rows[1]["error"] == pytest.approx(48 - 48.3)


def test_errors_without_a_reference_stop_fail():
    with pytest.raises(simulation.SimulationError):
        edge_sweep.errors([reading(24e-9, 49)], reading(20.25e-9, None))


def test_worst_picks_the_largest_magnitude_in_either_order():
    rows = [{"error": 0.4}, {"error": -0.9}, {"error": 0.7}]
    assert edge_sweep.worst(rows)["error"] == -0.9
    assert edge_sweep.worst(list(reversed(rows)))["error"] == -0.9


def test_worst_puts_a_missing_stop_first():
    assert edge_sweep.worst([{"error": 0.4}, {"error": None}])["error"] is None


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        edge_sweep.worst([])


# RECORDS

import edge_record  # noqa: E402


def test_worst_sample_of_each_edge_in_either_order():
    samples = [("tt_sample_1", [0.61, 0.40]), ("tt_sample_2", [0.55, 0.72]), ("tt_sample_3", [0.80, 0.52])]
    for order in (samples, list(reversed(samples))):
        worst = edge_record.worst_by_edge(order)
        assert worst["clk"] == (0.80, "tt_sample_3")
        assert worst["clkb"] == (0.72, "tt_sample_2")


def test_a_sample_missing_an_edge_fails():
    with pytest.raises(ValueError):
        edge_record.worst_by_edge([("tt_sample_1", [0.61])])
    with pytest.raises(ValueError):
        edge_record.worst_by_edge([])


def test_records_list_corners_then_crossings_then_samples_in_order():
    names = ["ff_hot_temp_-40.0", "ss_cold", "tt_sample_10", "ff_hot", "tt", "tt_sample_2", "ss_cold_temp_85.0"]
    assert sorted(names, key=edge_record.order) == ["tt", "tt_sample_2", "tt_sample_10", "ss_cold", "ff_hot",
                                                    "ss_cold_temp_85.0", "ff_hot_temp_-40.0"]
