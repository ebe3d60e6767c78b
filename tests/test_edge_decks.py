import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import edge  # noqa: E402
import simulation  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDDL = 1.2


def measurements(deck):
    """The deck's own measurement lines, from its .csparam line to the end."""
    text = (ROOT / deck).read_text()
    return text[text.index(".csparam"):]


def crossing(name, node, times, start_low=True):
    """A PWL source whose node crosses vddl/2 exactly at each time, rising then falling in turn."""
    level = 0.0 if start_low else VDDL
    points = [(0.0, level)]
    for time in times:
        other = VDDL - level
        points += [(time - 10e-12, level), (time + 10e-12, other)]
        level = other
    return f"V{name} {node} 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points) + ")"


def levels(name, node, steps):
    """A PWL source holding each (time, level) from its time on, with 20 ps edges."""
    points = [(0.0, 0.0)]
    for time, level in steps:
        points += [(time, points[-1][1]), (time + 20e-12, level)]
    return f"V{name} {node} 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points) + ")"


# ROW MEASUREMENTS

def row_deck(tsig2, dout2=494):
    lines = ["Edge row measurement check", f".param vddl={VDDL} cds_offset=133"]
    lines.append(crossing("start", "start", [804.25e-9, 1600.5e-9, 2015.95e-9, 2721e-9,
                                            3524.25e-9, 4320.5e-9, tsig2, 5441e-9]))
    lines.append("Vclk cnt_clk 0 pulse(0 1.2 15.95n 100p 100p 7.9n 16n)")
    lines.append("Vclkb cnt_clkb 0 pulse(1.2 0 15.95n 100p 100p 7.9n 16n)")
    for node in ("in", "qa", "qb", "flag"):
        lines.append(f"V{node} {node} 0 0")
    lines.append(levels("valid", "valid", [(5441e-9, VDDL)]))
    for bit in range(11):
        steps = [(2724e-9, VDDL if 445 >> bit & 1 else 0.0), (5444e-9, VDDL if dout2 >> bit & 1 else 0.0)]
        lines.append(levels(f"d{bit}", f"d{bit}", steps))
    lines.append(".tran 1n 5450n")
    lines.append(measurements("benches/edge.sp"))
    return "\n".join(lines) + "\n"


def test_row_measurements_known_answer(tmp_path):
    log = simulation.simulate(tmp_path, "row", row_deck(4759.93e-9))
    lines = [line.strip() for line in log.splitlines() if edge.ROW_FIGURE.match(line.strip())]
    errors = [float(line.split("=")[1]) for line in lines if line.startswith("code_error_lsb")]
    found = simulation.figures("\n".join(lines))
    # row 1: between 2015.95 - 804.25 = 1211.70 ns, ideal 311.40 + 133; row 2: 1235.68 ns, ideal 359.36 + 133
    assert errors == pytest.approx([0.6, 1.64], abs=2e-3)
    assert found["dout_row1"] == 445
    assert found["dout_row2"] == 494
    assert found["ideal_row2"] == pytest.approx(492.36, abs=2e-3)
    # row 1 aims at the CNT_CLK edge at 2016 ns, row 2 at the CNT_CLKb edge at 4760 ns
    assert found["lead_ps_row1"] == pytest.approx(50.0, abs=0.5)
    assert found["lead_ps_row2"] == pytest.approx(70.0, abs=0.5)
    assert found["valid_row1"] == 0
    assert found["valid_row2"] == 1


def test_row_without_its_signal_flip_fails(tmp_path):
    with pytest.raises(simulation.SimulationError):
        simulation.simulate(tmp_path, "row", row_deck(5439e-9))


# SHORT CONVERSION MEASUREMENTS

def timing_deck(start, t_qa=80.1e-9, t_qb=88.1e-9):
    """One conversion (base 32 ns): start rises at start, the replica 240 ps later, the CNT_CLK edge
    at 80 ns stops it (qa at 80.1 ns, stopb at 80.32 ns), and q1 to q15 hold ones."""
    lines = ["Short conversion measurement check", f".param vddl={VDDL} count=1"]
    lines.append(crossing("start", "start", [start]))
    lines.append(".subckt fake_chain")
    lines.append(crossing("rstop", "rstop", [start + 240e-12]))
    lines.append(".ends")
    lines.append(".subckt fake_latch")
    lines.append(crossing("stopb", "stopb", [80.32e-9], start_low=False))
    lines.append(".ends")
    lines += ["Xchain fake_chain", "Xlatch fake_latch", "Vin in 0 0"]
    lines.append("Vclk cnt_clk 0 pulse(0 1.2 15.95n 100p 100p 7.9n 16n)")
    lines.append("Vclkb cnt_clkb 0 pulse(1.2 0 15.95n 100p 100p 7.9n 16n)")
    lines.append(crossing("qa", "qa", [t_qa]))
    lines.append(crossing("qb", "qb", [t_qb]))
    for bit in range(1, 17):
        lines.append(levels(f"q{bit}", f"q{bit}", [(80.2e-9, VDDL if bit < 16 else 0.0)]))
    lines.append(measurements("benches/edge_timing.sp"))
    return "\n".join(lines) + "\n"


def test_conversion_line_known_answer(tmp_path):
    log = simulation.simulate(tmp_path, "timing", timing_deck(71.93e-9))
    (conversion,) = edge.conversions(log)
    assert conversion["t_start"] == pytest.approx(71.93e-9, abs=1e-13)
    assert conversion["t_rstop"] == pytest.approx(72.17e-9, abs=1e-13)
    assert conversion["t_stopb"] == pytest.approx(80.32e-9, abs=1e-13)
    assert conversion["t_edge40"] == pytest.approx(72e-9, abs=1e-13)
    assert conversion["t_edge48"] == pytest.approx(80e-9, abs=1e-13)
    assert conversion["t_edge56"] == pytest.approx(88e-9, abs=1e-13)
    assert (conversion["qa"], conversion["qb"], conversion["ones"]) == (1, 1, 15)
    found = edge.reading(conversion, "clkb")
    assert found["code"] == 49
    assert found["lead"] == pytest.approx(70e-12, abs=1e-13)
    assert found["delta"] == pytest.approx(320e-12 - 240e-12, abs=1e-13)


def test_conversion_without_a_stop_reads_minus_one(tmp_path):
    deck = timing_deck(71.93e-9, t_qa=98e-9, t_qb=98.5e-9)
    log = simulation.simulate(tmp_path, "timing", deck)
    (conversion,) = edge.conversions(log)
    assert conversion["t_qa"] == -1
    assert conversion["t_qb"] == -1
    assert edge.reading(conversion, "clkb")["code"] is None
