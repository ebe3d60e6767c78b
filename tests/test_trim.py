import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import simulation  # noqa: E402
import trim  # noqa: E402


# SEARCH

def exponential_chain(v):
    """A chain whose span halves every 90 mV and is 8 ns at 0.7 V."""
    return 8.0 * math.exp(-(v - 0.7) / 0.13)


def test_secant_lands_on_an_exponential_exactly():
    v = trim.secant(0.6, exponential_chain(0.6), 0.8, exponential_chain(0.8))
    assert v == pytest.approx(0.7, abs=1e-9)


def test_secant_takes_the_slope_at_the_newest_point_from_the_curvature():
    # log span is a parabola, so the chord and the curvature give its slope at 0.74 V exactly.
    def log_span(v):
        return math.log(8.0) - 3.0 * (v - 0.75) + 8.0 * (v - 0.75) ** 2

    v = trim.secant(0.70, math.exp(log_span(0.70)), 0.74, math.exp(log_span(0.74)), curvature=16.0)
    assert v == pytest.approx(0.74 + (math.log(8.0) - log_span(0.74)) / -3.16, abs=1e-12)
    plain = trim.secant(0.70, math.exp(log_span(0.70)), 0.74, math.exp(log_span(0.74)))
    assert abs(log_span(v) - math.log(8.0)) < abs(log_span(plain) - math.log(8.0)) / 4


def test_secant_refuses_a_span_that_rises_with_vctrl():
    with pytest.raises(simulation.SimulationError):
        trim.secant(0.6, 5.0, 0.8, 9.0)


def curved_chain(centre, decade=0.3):
    """An exponential chain, bent like the real one, that spans 8 ns at centre."""
    return lambda v: 8.0 * math.exp(-(v - centre) * math.log(10) / decade) * (1 + 0.3 * (v - centre) ** 2)


def counted(chain):
    calls = []

    def span_at(v):
        calls.append(v)
        return chain(v)

    return span_at, calls


@pytest.mark.parametrize("centre, start", [(0.625, 0.607), (0.71, 0.683), (0.588, 0.58), (0.66, 0.69), (0.80, 0.83)])
def test_search_lands_in_three_runs_from_either_side(centre, start):
    # The table's slope is 20 % steeper than the chain's, as an unloaded stage's can be.
    span_at, calls = counted(curved_chain(centre))
    v, span = trim.search(span_at, start, -1.2 * math.log(10) / 0.3)
    assert len(calls) == 3
    assert v == calls[-1]
    assert abs(span - 8.0) <= trim.SPAN_TOLERANCE_NS
    assert v == pytest.approx(centre, abs=1e-3)


def test_search_from_a_far_start_lands_with_the_table_curvature():
    # Like ss at 85 C: the table starts 45 mV low on a chain whose log span bends at 25 / V2.
    def bent_chain(v):
        return 8.0 * math.exp(-2.5 * (v - 0.739) + 12.5 * (v - 0.739) ** 2)

    start, slope = 0.694, -2.5 + 25 * (0.694 - 0.739)
    v, span = trim.search(bent_chain, start, slope, curvature=15.7)
    assert abs(span - 8.0) <= trim.SPAN_TOLERANCE_NS
    with pytest.raises(simulation.SimulationError, match="ps off"):
        trim.search(bent_chain, start, slope)


def test_search_keeps_the_table_slope_for_a_chord_within_the_noise():
    span_at, calls = counted(curved_chain(0.7))
    trim.search(span_at, 0.6995, -7.0)
    assert len(calls) == 3
    assert abs(calls[1] - calls[0]) < trim.MIN_CHORD
    assert calls[2] == pytest.approx(calls[1] + math.log(8.0 / curved_chain(0.7)(calls[1])) / -7.0)


def test_search_steps_up_out_of_a_window_it_cannot_see():
    def slow_chain(v):
        span = curved_chain(0.75)(v)
        return None if span > 20 else span

    span_at, calls = counted(slow_chain)
    v, span = trim.search(span_at, 0.62, -math.log(10) / 0.3)
    assert calls[:2] == pytest.approx([0.62, 0.62 + trim.SLOW_STEP])
    assert len(calls) == 3
    assert abs(span - 8.0) <= trim.SPAN_TOLERANCE_NS


def test_search_fails_loudly_off_the_tolerance():
    span_at, calls = counted(curved_chain(0.75))
    with pytest.raises(simulation.SimulationError, match="more than 20 ps off"):
        trim.search(span_at, 0.55, -2.0)
    assert len(calls) == 3
    assert abs(curved_chain(0.75)(calls[-1]) - 8.0) > trim.SPAN_TOLERANCE_NS


def test_search_tolerance_is_tight_on_both_sides():
    for shift in (-0.025, 0.025):
        with pytest.raises(simulation.SimulationError, match="ps off"):
            trim.search(lambda v: 8.0 + shift, 0.6, -5.0)
    assert trim.search(lambda v: 8.015, 0.6, -5.0)[1] == 8.015
    assert trim.search(lambda v: 7.985, 0.6, -5.0)[1] == 7.985


def test_search_fails_when_the_chain_never_fits():
    with pytest.raises(simulation.SimulationError, match="never spanned"):
        trim.search(lambda v: None, 0.6, -5.0)


# STAGE-DELAY TABLE

TABLE_HEAD = "# generated\nprocess,temp_c,vddl_v,vctrl_v,rise_ps,fall_ps,leg_current_ua\n"


def synthetic_table(path, rows=None):
    """Stage delays that fall tenfold every 0.23 V, 500 ps at 0.60 V at tt and 0.75 V at ss 85 C."""
    if rows is None:
        rows = []
        for process, temp, vddl, centre in (("tt", 27, "1.20", 0.60), ("ss", 85, "1.08", 0.75), ("ss", -40, "1.08", 0.70)):
            rows.append(f"{process},{temp},{vddl},0.40,,,0.1")
            for step in range(1, 10):
                v = 0.40 + 0.05 * step
                rows.append(f"{process},{temp},{vddl},{v:.2f},{500 * 10 ** (-(v - centre) / 0.23):.3f},600,1.0")
    path.write_text(TABLE_HEAD + "\n".join(rows) + "\n")
    return path


def test_table_start_known_answer(tmp_path):
    path = synthetic_table(tmp_path / "delay.csv")
    start, slope, curvature = trim.table_start("tt", 27.0, 1.2, path)
    assert start == pytest.approx(0.60, abs=1e-4)
    assert slope == pytest.approx(-math.log(10) / 0.23, rel=1e-3)
    assert curvature == pytest.approx(0.0, abs=1e-3)
    assert trim.table_start("ss", 85.0, 1.08, path)[0] == pytest.approx(0.75, abs=1e-4)
    assert trim.table_start("ss", -40.0, 1.08, path)[0] == pytest.approx(0.70, abs=1e-4)


def test_table_start_at_the_corners_of_the_kept_table():
    # The loaded chain needs 0.625, 0.709 and 0.588 V at the corners, and 0.739 V at ss, 85 C and 1.08 V.
    for corner, found in ((("tt", 27, 1.2), 0.625), (("ss", -40, 1.08), 0.709), (("ff", 85, 1.32), 0.588),
                          (("ss", 85, 1.08), 0.739)):
        start, slope, curvature = trim.table_start(*corner)
        assert found - 0.05 < start < found
        assert -7 < slope < -3
        assert 5 < curvature < 30


@pytest.mark.parametrize("corner", [("sf", 27, 1.2), ("tt", 0, 1.2), ("tt", 27, 1.5), ("ss", 27, 1.32)])
def test_table_start_refuses_a_corner_it_does_not_hold(tmp_path, corner):
    with pytest.raises(simulation.SimulationError, match="no stage delays"):
        trim.table_start(*corner, synthetic_table(tmp_path / "delay.csv"))


def test_table_start_needs_its_table(tmp_path):
    with pytest.raises(simulation.SimulationError, match="missing"):
        trim.table_start("tt", 27, 1.2, tmp_path / "none.csv")


@pytest.mark.parametrize("rows", [["tt,27,1.20,0.60,five hundred,600,1.0"] * 3,
                                  ["tt,27,1.20,0.60,500,600"] * 3,
                                  ["tt,27,1.20,0.50,400,600,1.0", "tt,27,1.20,0.60,500,600,1.0",
                                   "tt,27,1.20,0.70,300,600,1.0"],
                                  ["tt,27,1.20,0.50,900,600,1.0", "tt,27,1.20,0.60,800,600,1.0",
                                   "tt,27,1.20,0.70,700,600,1.0"]])
def test_table_start_refuses_a_garbled_table(tmp_path, rows):
    with pytest.raises(simulation.SimulationError):
        trim.table_start("tt", 27, 1.2, synthetic_table(tmp_path / "delay.csv", rows))


def test_table_start_refuses_another_layout(tmp_path):
    path = tmp_path / "delay.csv"
    path.write_text("corner,vctrl_v,rise_ps,fall_ps,leg_current_ua\ntt,0.60,516.0,640.5,3.383\n")
    with pytest.raises(simulation.SimulationError, match="columns"):
        trim.table_start("tt", 27, 1.2, path)


# CORNER OF A HEADER

HEADER = """* ss_cold temp=85.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
.temp 85.0
.param vdd=2.97
.param vddl=1.08
"""


def test_corner_of_a_header():
    assert trim.corner_of(HEADER) == ("ss", 85.0, 1.08)
    mismatch = HEADER.replace("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_ff_mismatch").replace("85.0", "-40")
    assert trim.corner_of(mismatch) == ("ff", -40.0, 1.08)


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85.0\n", ""), HEADER.replace(".param vddl=1.08\n", ""),
                                    HEADER + ".temp 27\n", HEADER.replace("cornerMOSlv", "cornerMOSxx"),
                                    HEADER.replace("vddl=1.08", "vddl=low")])
def test_corner_of_a_header_without_one_corner(header):
    with pytest.raises(simulation.SimulationError):
        trim.corner_of(header)


# HALTED CHAIN RUN

def test_halted_stops_just_before_the_one_tran_line():
    body = "Vin in 0 1\n.control\nsave tap16\ntran 100p 57n\nwrdata chain_row.txt v(tap16)\n.endc\n"
    lines = trim.halted(body).split("\n")
    assert lines[:3] == ["Vin in 0 1", ".control", "save tap16"]
    assert lines[3] == "let tap16_high = 0.9 * vddl"
    assert lines[4] == "stop when time gt 17n when v(xchain.rstop) gt $&tap16_high when v(tap16) gt $&tap16_high"
    assert lines[5:] == ["tran 100p 57n", "wrdata chain_row.txt v(tap16)", ".endc", ""]


@pytest.mark.parametrize("body", ["Vin in 0 1\n.control\nop\n.endc\n",
                                  ".control\ntran 100p 30n\ntran 100p 57n\n.endc\n"])
def test_halted_needs_exactly_one_tran_line(body):
    with pytest.raises(simulation.SimulationError):
        trim.halted(body)


def test_trim_runs_the_chain_testbench_itself():
    body = simulation.deck_body(simulation.ROOT / "benches/chain.sp")
    added = [line for line in trim.halted(body).split("\n") if line not in body.split("\n")]
    assert len(added) == 2 and all(line.startswith(("let ", "stop ")) for line in added)
