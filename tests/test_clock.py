import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clock  # noqa: E402
import measure  # noqa: E402

COLUMN_CLOCK = "Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n 16n)\n"
INVERTED_CLOCK = "Vclk clk_src 0 pulse({vddl} 0 2n 200p 100p 5.8n 12n)\n"


def parsed(text):
    return [line.split() for line in text.strip().splitlines()]


# KNOWN EDGES

def test_column_clock_rises_at_16_ns_plus_buffer():
    lines = parsed(clock.events(COLUMN_CLOCK, horizon=40e-9))
    assert lines[0] == ["0", "0s"]
    times = [float(time) for time, _ in lines[1:]]
    states = [state for _, state in lines[1:]]
    assert times[:4] == pytest.approx([16.04e-9, 24.04e-9, 32.04e-9, 40.04e-9], abs=1e-15)
    assert states[:4] == ["1s", "0s", "1s", "0s"]


def test_inverted_clock_falls_first_with_its_own_edges():
    lines = parsed(clock.events(INVERTED_CLOCK, delay=10e-12, horizon=30e-9))
    assert lines[0] == ["0", "1s"]
    times = [float(time) for time, _ in lines[1:]]
    # Falls over the rise time at 2 ns, rises over the fall time after the width.
    assert times[:3] == pytest.approx([2.11e-9, 8.06e-9, 14.11e-9], abs=1e-15)
    assert [state for _, state in lines[1:4]] == ["0s", "1s", "0s"]


def test_prepare_skips_a_deck_without_the_logic(tmp_path):
    assert clock.prepare(tmp_path, COLUMN_CLOCK) is None
    assert not (tmp_path / clock.EVENTS_FILE).exists()


def test_prepare_writes_beside_a_deck_with_the_logic(tmp_path):
    deck = COLUMN_CLOCK + f'.model counter_clock d_source(input_file="{clock.EVENTS_FILE}")\n'
    path = clock.prepare(tmp_path, deck)
    assert path == tmp_path / clock.EVENTS_FILE
    assert path.read_text().splitlines()[1] == "1.604000e-08 1s"


# BAD SOURCES

@pytest.mark.parametrize("deck", [
    "R1 a 0 1k\n",
    COLUMN_CLOCK + COLUMN_CLOCK,
    "Vclk clk_src 0 pulse(0 {vddl} {t0} 100p 100p 7.9n 16n)\n",
    "Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 7.9n)\n",
    "Vclk clk_src 0 pulse(0 {vddl} 15.95n 100p 100p 17.9n 16n)\n",
    "Vclk clk_src 0 pulse(0 0 15.95n 100p 100p 7.9n 16n)\n",
])
def test_a_garbled_clock_source_fails(deck):
    with pytest.raises(clock.ClockError):
        clock.events(deck)


# AGAINST THE ANALOG CLOCK OVER A ROW

@pytest.mark.parametrize("bench", ["benches/column.sp", "benches/edge.sp"])
def test_digital_edges_follow_the_analog_source_within_1_ps(bench, tmp_path):
    source = clock.SOURCE.search((ROOT / bench).read_text()).group(0)
    (tmp_path / clock.EVENTS_FILE).write_text(clock.events(source, horizon=3e-6))
    deck = "\n".join([
        "Clock events against the analog clock",
        ".param vddl=1.2",
        source,
        "Rclk clk_src cnt_clk 100",
        "Cclk cnt_clk 0 20f",
        "Aclock [clk_digital] counter_clock",
        f'.model counter_clock d_source(input_file="{clock.EVENTS_FILE}")',
        "Abridge [clk_digital] [clk_bridged] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1p t_fall=1p)",
        "Rload clk_bridged 0 1meg",
        ".tran 10p 2.9u 0 50p",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata clocks.txt v(clk_src) v(clk_bridged)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "clocks.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    table = measure.read_table(tmp_path / "clocks.txt")
    time = table["time"]
    analog, digital = [], []
    for edge in ("rise", "fall"):
        start = 0.0
        while (found := measure.crossing(time, table["v(clk_src)"], 0.6, start, edge)) is not None:
            analog.append(found)
            start = found + 1e-9
        start = 0.0
        while (found := measure.crossing(time, table["v(clk_bridged)"], 0.6, start, edge)) is not None:
            digital.append(found)
            start = found + 1e-9
    analog, digital = np.sort(analog), np.sort(digital)
    assert len(analog) >= 360
    assert len(digital) == len(analog)
    # The bridge's own 1 ps edge puts its mid-level half a picosecond late.
    lag = digital - analog - 0.5e-12
    assert np.max(np.abs(lag - clock.BUFFER_DELAY)) < 1e-12
