import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
import simulation  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"

TYPICAL = """.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vddl=1.2
"""


def read(name):
    return (CASES / name).read_text()


# CORNER HEADERS

def test_slow_cold_header_swaps_sections_temperature_and_supplies():
    header = flow.corner_header(TYPICAL, flow.corners()["ss_cold"])
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in header
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in header
    assert ".lib /kit/models/cornerCAP.lib cap_wcs\n" in header
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs\n" in header
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in header
    assert ".temp -40\n" in header
    assert ".param vdd=2.97\n" in header
    assert ".param vddl=1.08\n" in header
    assert "_tt" not in header and "typ" not in header


def test_fast_hot_header_keeps_mismatch_sections():
    header = flow.corner_header(TYPICAL.replace("mos_tt", "mos_tt_mismatch"), flow.corners()["ff_hot"])
    assert header.count("mos_ff_mismatch") == 2
    assert ".lib /kit/models/cornerRES.lib res_bcs\n" in header
    assert ".temp 85\n" in header
    assert ".param vddl=1.32\n" in header


@pytest.mark.parametrize("line", [".temp 27\n", ".param vddl=1.2\n", ".lib /kit/models/cornerHBT.lib hbt_typ\n"])
def test_header_without_a_corner_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.corner_header(TYPICAL.replace(line, ""), flow.corners()["ss_cold"])


# LATCH PORT DELAYS

def test_ports_lines_count_from_each_base():
    found = flow.port_lines(read("ports.log"))
    assert len(found) == 3
    assert found[1]["t_qa"] == pytest.approx(96e-9 + 48.196e-9, abs=1e-16)
    assert found[2]["t_qb"] == -1
    assert found[2]["ones"] == 16


@pytest.mark.parametrize("name", ["ports_short.log", "ports_garbled.log"])
def test_garbled_ports_line_fails(name):
    with pytest.raises(simulation.SimulationError):
        flow.port_lines(read(name))


def test_delays_count_from_each_flip_flop_own_edge():
    first, second, third = flow.port_lines(read("ports.log"))
    found, stop_edge = flow.delays(first)
    assert found["qa"] == pytest.approx(0.198e-9, abs=1e-15)
    assert found["qb"] == pytest.approx(0.190e-9, abs=1e-15)
    assert stop_edge == pytest.approx(32e-9 + 40.0015e-9, abs=1e-16)
    # qb set first here, so q counts from the CNT_CLKb edge
    assert found["q"] == pytest.approx(0.478e-9, abs=1e-15)

    found, stop_edge = flow.delays(second)
    assert found["qa"] == pytest.approx(0.194e-9, abs=1e-15)
    assert found["qb"] == pytest.approx(0.1895e-9, abs=1e-15)
    assert found["q"] == pytest.approx(0.098e-9, abs=1e-15)

    found, _ = flow.delays(third)
    assert set(found) == {"qa", "q"}
    assert found["q"] == pytest.approx(-0.102e-9, abs=1e-15)


def test_output_ahead_of_every_edge_fails():
    conversion = flow.port_lines(read("ports.log"))[0]
    conversion["t_qa"] = conversion["t_clk32"] - 1e-9
    with pytest.raises(simulation.SimulationError):
        flow.delays(conversion)


def test_no_flip_flop_set_gives_no_delay():
    conversion = dict(flow.port_lines(read("ports.log"))[0], t_qa=-1, t_qb=-1)
    assert flow.delays(conversion) == ({}, None)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_min_and_max_in_either_order(order):
    samples = [{"qa": 0.20e-9, "qb": 0.15e-9, "q": 0.5e-9}, {"qa": 0.12e-9, "qb": 0.31e-9, "q": -1.3e-9}, {"qa": 0.4e-9}]
    found = flow.extremes(samples[::order])
    assert found["qa"] == (0.12e-9, 0.4e-9)
    assert found["qb"] == (0.15e-9, 0.31e-9)
    assert found["q"] == (-1.3e-9, 0.5e-9)


def test_extremes_without_a_port_fail():
    with pytest.raises(simulation.SimulationError):
        flow.extremes([{"qa": 0.2e-9, "qb": 0.2e-9}])


def test_catches_tell_the_target_edge_from_a_later_one():
    conversions = flow.port_lines(read("ports.log"))
    flips = [("clkb", 70.7e-9), ("clk", 142.7e-9), ("clkb", 199.25e-9)]
    tried, placement = flow.catches(conversions, flips)
    assert tried["clkb"][0] == (pytest.approx(0.5015e-9, abs=1e-15), True)
    assert tried["clk"][0] == (pytest.approx(0.502e-9, abs=1e-15), True)
    assert tried["clkb"][1] == (pytest.approx(-0.0485e-9, abs=1e-15), False)
    assert placement["clkb"][0][0] == pytest.approx(0.8e-9, abs=1e-15)
    assert placement["clk"][0][1] == pytest.approx(2e-12, abs=1e-16)


def test_fine_leads_lie_inside_the_bracket():
    tried = {"clkb": [(0.5e-9, True), (0.1e-9, False), (0.3e-9, True), (0.2e-9, False)],
             "clk": [(0.2e-9, False), (0.4e-9, True)]}
    leads = flow.fine_leads(tried, steps=4)
    clkb = [lead for target, lead in leads if target == "clkb"]
    assert clkb == pytest.approx([0.22e-9, 0.24e-9, 0.26e-9, 0.28e-9], abs=1e-16)
    assert [lead for target, lead in leads if target == "clk"][0] == pytest.approx(0.24e-9, abs=1e-16)


@pytest.mark.parametrize("caught", [True, False])
def test_ladder_without_a_bracket_fails(caught):
    with pytest.raises(simulation.SimulationError):
        flow.fine_leads({"clkb": [(0.1e-9, caught), (0.3e-9, caught)], "clk": [(0.1e-9, False), (0.3e-9, True)]})


def test_sdc_times_each_port_from_its_clock():
    text = flow.sdc({"qa": (0.11e-9, 0.42e-9), "qb": (0.12e-9, 0.43e-9), "q": (-1.3e-9, 0.61e-9)}, (0.09e-9, 0.17e-9))
    assert "set_input_delay -clock CNT_CLK -min 0.1100 [get_ports qa]" in text
    assert "set_input_delay -clock CNT_CLK -max 0.4200 [get_ports qa]" in text
    assert "set_input_delay -clock CNT_CLKb -min 0.1200 [get_ports qb]" in text
    assert "set_input_delay -clock CNT_CLKb -min -1.3000 [get_ports {q[*]}]" in text
    assert "set_input_delay -clock CNT_CLKb -max 0.6100 [get_ports {q[*]}]" in text
    assert "create_clock -name CNT_CLKb -period 16.0 -waveform {8.0 16.0}" in text
    assert "set_input_transition -min 0.0900 [get_ports {qa qb q[*]}]" in text
    assert "set_input_transition -max 0.1700 [get_ports {qa qb q[*]}]" in text
    assert "set_timing_derate -early 0.95" in text and "set_timing_derate -late 1.05" in text


# FLOW REPORTS

def test_slacks_of_one_corner():
    assert flow.slacks(read("timing_slow.rpt")) == (1.5864, 0.3425)
    assert flow.cell_area(read("timing_slow.rpt")) == 7861.8


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slacks_over_corners_in_either_order(order):
    reports = dict(list({"slow": read("timing_slow.rpt"), "fast": read("timing_fast.rpt")}.items())[::order])
    assert flow.worst_slacks(reports) == (1.5864, 0.1804)


@pytest.mark.parametrize("name", ["timing_no_hold.rpt", "timing_garbled.rpt", "timing_unconstrained.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({"slow": read(name), "fast": read("timing_fast.rpt")})


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_missing_cell_area_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_area("worst slack max 1.0\nworst slack min 0.1\n")


def test_route_violations_come_from_the_last_iteration():
    assert flow.route_violations(read("route.log")) == 0
    assert flow.route_violations(read("route_left.log")) == 3


@pytest.mark.parametrize("text", ["route_stopped.log", ""])
def test_unfinished_route_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(read(text) if text else "")
