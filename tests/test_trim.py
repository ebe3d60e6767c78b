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


def test_secant_refuses_a_span_that_rises_with_vctrl():
    with pytest.raises(simulation.SimulationError):
        trim.secant(0.6, 5.0, 0.8, 9.0)


def test_search_finds_the_span_from_either_side():
    for centre in (0.58, 0.66, 0.83):
        v, span = trim.search(lambda volts: 8.0 * math.exp(-(volts - centre) / 0.1) * (1 + 0.3 * (volts - centre) ** 2))
        assert v == pytest.approx(centre, abs=1e-3)
        assert span == pytest.approx(8.0, rel=0.01)


def test_search_steps_up_out_of_a_window_it_cannot_see():
    calls = []

    def slow_chain(v):
        calls.append(v)
        span = 8.0 * math.exp(-(v - 0.85) / 0.1)
        return None if span > 30 else span

    v, span = trim.search(slow_chain, steps=6)
    assert len(calls) == 6
    assert span == pytest.approx(8.0, rel=0.01)


def test_search_fails_when_the_chain_never_fits():
    with pytest.raises(simulation.SimulationError):
        trim.search(lambda v: None)


# HALTED CHAIN RUN

def test_halted_stops_just_before_the_one_tran_line():
    body = "Vin in 0 1\n.control\nsave tap16\ntran 100p 60n\nwrdata chain_row.txt v(tap16)\n.endc\n"
    lines = trim.halted(body).split("\n")
    assert lines[:3] == ["Vin in 0 1", ".control", "save tap16"]
    assert lines[3] == "let tap16_high = 0.9 * vddl"
    assert lines[4] == "stop when time gt 19.5n when v(xchain.rstop) gt $&tap16_high when v(tap16) gt $&tap16_high"
    assert lines[5:] == ["tran 100p 60n", "wrdata chain_row.txt v(tap16)", ".endc", ""]


@pytest.mark.parametrize("body", ["Vin in 0 1\n.control\nop\n.endc\n",
                                  ".control\ntran 100p 30n\ntran 100p 60n\n.endc\n"])
def test_halted_needs_exactly_one_tran_line(body):
    with pytest.raises(simulation.SimulationError):
        trim.halted(body)


def test_trim_runs_the_chain_testbench_itself():
    body = simulation.deck_body(simulation.ROOT / "benches/chain.sp")
    added = [line for line in trim.halted(body).split("\n") if line not in body.split("\n")]
    assert len(added) == 2 and all(line.startswith(("let ", "stop ")) for line in added)
