import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import column_model as model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"


def column(noise_uv=0.0, trip_ns=45.0, chain=None):
    return model.Column(chain or model.ideal_chain(), ((0, trip_ns, trip_ns), (2047, trip_ns, trip_ns)), noise_uv)


def stops(edge, ones):
    taps = np.zeros((1, model.TAPS), dtype=bool)
    taps[0, :ones] = True
    return model.Stops(np.array([edge]), taps)


# SINE FIT AND SNDR

def test_ideal_quantiser_on_the_full_scale_tone_reads_68_db():
    times, levels = model.tone()
    assert model.sndr_db(np.round(levels), times, model.TONE_HZ) == pytest.approx(67.98, abs=0.2)


def test_plain_fft_would_not_serve_the_tone():
    times, _ = model.tone()
    cycles = model.TONE_HZ * times[-1] * model.ROWS / (model.ROWS - 1)
    assert abs(cycles - round(cycles)) > 0.001


def test_sine_fit_finds_amplitude_offset_and_frequency():
    times = np.arange(4096) * 2.72e-6
    samples = 3.0 * np.cos(2 * math.pi * 2070.0 * times) - 4.0 * np.sin(2 * math.pi * 2070.0 * times) + 7.0
    a, b, c, w = model.sine_fit(samples, times, model.TONE_HZ)
    assert math.hypot(a, b) == pytest.approx(5.0, rel=1e-6)
    assert c == pytest.approx(7.0, abs=1e-6)
    assert w / (2 * math.pi) == pytest.approx(2070.0, rel=1e-7)


def test_doubled_noise_lowers_sndr_by_its_equation():
    # With noise of 2 LSB or more in each conversion, both quantisers are dithered, so the output
    # noise power is 2 sigma^2 + 2/12 LSB^2 and the tone's power is 1023.5^2/2.
    figures = {}
    for sigma_lsb in (2.0, 4.0):
        found, _ = model.tone_figures(column(sigma_lsb * model.LSB_UV), seed=3)
        figures[sigma_lsb] = found["sndr_db"]
    for sigma_lsb, found in figures.items():
        expected = 10 * math.log10((1023.5 ** 2 / 2) / (2 * sigma_lsb ** 2 + 2 / 12))
        assert found == pytest.approx(expected, abs=0.3)
    assert figures[2.0] - figures[4.0] == pytest.approx(10 * math.log10((32 + 1 / 6) / (8 + 1 / 6)), abs=0.3)


def test_sfdr_reads_a_third_harmonic():
    times, levels = model.tone()
    phase = 2 * math.pi * model.TONE_HZ * times
    samples = 896 * np.sin(phase) + 896 * 10 ** (-70 / 20) * np.sin(3 * phase)
    assert model.sfdr_db(samples) == pytest.approx(70.0, abs=0.5)


def test_worst_reset_position_is_no_better_than_the_given_one():
    quiet = column(100.0)
    given, _ = model.tone_figures(quiet)
    assert model.worst_reset_sndr(quiet) <= given["sndr_db"]


# ONE CONVERSION

def test_ideal_chain_converts_levels_exactly():
    codes = model.convert(column(), [0, 1, 16, 48, 1024, 1840])
    assert codes.tolist() == [0, 1, 16, 48, 1024, 1840]


def test_swapping_qa_and_qb_moves_a_code_by_16():
    clk = model.conversion_code(stops(10, 5))[0]
    clkb = model.conversion_code(stops(11, 5))[0]
    assert clk == 32 * 5 - 5
    assert clkb - clk == 16


def test_flip_after_the_arm_window_stops_on_that_edge():
    chain = model.ideal_chain(arm_ns=0.2, delta_ns=0.1)
    found = model.stop(chain, [8 * 5 - 0.3, 8 * 6 - 0.3])
    assert found.edge.tolist() == [5, 6]
    assert found.ones.tolist() == [0, 0]
    assert model.conversion_code(found).tolist() == [80, 96]


def test_flip_just_before_each_edge_fills_the_chain_on_the_next():
    chain = model.ideal_chain(arm_ns=0.2, delta_ns=0.1)
    found = model.stop(chain, [8 * 5 - 0.1, 8 * 6 - 0.1])
    assert found.edge.tolist() == [6, 7]
    assert found.ones.tolist() == [16, 16]
    assert found.half.tolist() == [0, 1]
    assert model.conversion_code(found).tolist() == [80, 96]
    dout, flag, over_range = model.cds(model.stop(chain, [1.0, 1.0]), found)
    assert flag.tolist() == [True, True]
    assert over_range.tolist() == [False, False]


def test_taps_before_the_edge_plus_delta_are_counted():
    chain = model.ideal_chain(arm_ns=0.2, delta_ns=0.1)
    found = model.stop(chain, [8 * 5 - 1.3])
    assert found.edge.tolist() == [5]
    assert found.ones.tolist() == [2]
    assert found.taps[0, :3].tolist() == [True, True, False]


def test_late_stop_flip_flop_counts_one_more_period():
    chain = model.ideal_chain(stop_ns=17.0)
    found = model.stop(chain, [8 * 5 - 1.3])
    assert found.edge.tolist() == [7]


def test_no_stop_reads_full_code_and_over_range():
    chain = model.ideal_chain()
    signal = model.stop(chain, [8 * 129 + 1.0])
    reset = model.stop(chain, [41.0])
    assert signal.over.tolist() == [True]
    assert signal.ones.tolist() == [13]
    assert model.conversion_code(signal).tolist() == [model.FULL_CODE]
    dout, flag, over_range = model.cds(reset, signal)
    assert over_range.tolist() == [True]
    assert flag.tolist() == [False]
    late = model.stop(chain, [8 * 129 - 0.1, 8 * 131.0])
    assert late.over.tolist() == [True, True]
    assert late.ones.tolist() == [16, 0]
    assert dout.tolist() == [model.FULL_CODE]


def test_last_edge_still_stops():
    found = model.stop(model.ideal_chain(), [8 * 129 - 4.0])
    assert found.edge.tolist() == [129]
    assert found.k.tolist() == [64]
    assert found.half.tolist() == [1]


def test_cds_clamps_at_both_ends():
    chain = model.ideal_chain()
    reset = model.stop(chain, [200.0, 10.0, 60.0])
    signal = model.stop(chain, [40.0, 8 * 129 - 1.0, 40.0])
    dout, _, _ = model.cds(reset, signal)
    assert dout[0] == 0
    assert dout[1] == model.FULL_CODE
    assert dout[2] == model.conversion_code(signal)[2] - model.conversion_code(reset)[2] + 133
    full = np.ones((2, model.TAPS), dtype=bool)
    reset = model.Stops(np.array([1, 0]), full)
    signal = model.Stops(np.array([129, 10]), np.zeros((2, model.TAPS), dtype=bool))
    dout, flag, over_range = model.cds(reset, signal)
    assert dout.tolist() == [model.FULL_CODE, model.FULL_CODE]
    assert over_range.tolist() == [False, True]
    assert flag.tolist() == [True, True]


def test_chain_started_before_its_start_edge_stops_full_on_the_first_clkb_edge():
    found = model.stop(model.ideal_chain(), [-3.0, -0.2, 0.3])
    assert found.edge.tolist() == [1, 1, 1]
    assert found.ones.tolist() == [16, 16, 15]
    assert model.conversion_code(found).tolist() == [0, 0, 1]


# LINEARITY

def test_one_late_tap_gives_its_dnl_and_inl():
    taps = tuple(0.5 * (i + 1) + (0.1 if i == 7 else 0.0) for i in range(16))
    chain = model.Chain(taps, (0.2, 0.2), (0.1, 0.1), (0.3, 0.3))
    inl, dnl = model.linearity(column(chain=chain))
    assert abs(dnl).max() == pytest.approx(0.2, abs=0.03)
    assert abs(inl).max() == pytest.approx(0.2, abs=0.03)
    assert dnl.max() == pytest.approx(-dnl.min(), abs=0.03)


def test_ideal_chain_is_linear():
    inl, dnl = model.linearity(column())
    assert abs(inl).max() < 0.02 and abs(dnl).max() < 0.02


# PARAMETER INPUT

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(model.parameters_of(column(120.0))))
    loaded = model.load(path)
    assert loaded.noise_uv == 120.0
    assert loaded.chain.taps_ns == model.ideal_chain().taps_ns


def test_case_file_loads():
    loaded = model.load(CASES / "parameters_tt.json")
    assert len(loaded.chain.taps_ns) == 16


@pytest.mark.parametrize("change", [
    lambda values: values.pop("noise_uv"),
    lambda values: values.update(taps_ns=values["taps_ns"][:15]),
    lambda values: values.update(taps_ns=list(reversed(values["taps_ns"]))),
    lambda values: values.update(arm_ns=[0.2]),
    lambda values: values.update(delta_ns=["fast", 0.1]),
    lambda values: values.update(trip_ns=[[48, float("nan"), 30.0]]),
    lambda values: values.update(trip_ns=[[48, 30.0]]),
    lambda values: values.update(trip_ns=[[48, 30.0, 30.0], [48, 31.0, 31.0]]),
    lambda values: values.update(extra=1.0),
])
def test_garbled_parameters_fail(change):
    values = model.parameters_of(column())
    change(values)
    with pytest.raises(model.ParameterError):
        model.column_from(values)


def test_missing_or_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{\"taps_ns\": [0.5, ")
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "bad.json")


def test_stage_sigma_from_the_mismatch_record(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("| Figure | Mean | Sigma | Worst |\n|---|---|---|---|\n| span (ns) | 8.0420 | 0.0563 | 7.9 |\n")
    assert model.stage_sigma_from_record(record) == pytest.approx(0.0563 / 4)
    record.write_text("| span (ns) | 8.0420 | wide | 7.9 |\n")
    with pytest.raises(model.ParameterError):
        model.stage_sigma_from_record(record)
    with pytest.raises(model.ParameterError):
        model.stage_sigma_from_record(tmp_path / "absent.md")


def test_stage_spread_draw_is_fixed_by_its_seed():
    first = model.with_stage_spread(column(), 0.014, seed=5)
    second = model.with_stage_spread(column(), 0.014, seed=5)
    assert first.chain.taps_ns == second.chain.taps_ns
    assert first.chain.taps_ns != model.ideal_chain().taps_ns


def test_linearity_of_codes_that_do_not_rise_fails():
    with pytest.raises(ValueError):
        model.linearity(column(trip_ns=2000.0))


def test_linearity_starts_at_a_bottom_clamp_above_zero():
    # The signal conversion's chain starts 0.5 ns ahead of its count start, so the lowest levels read 1.
    inl, dnl = model.linearity(column(trip_ns=42.0))
    assert model.convert(column(trip_ns=42.0), [-16.0])[0] == 1
    assert abs(inl).max() < 0.02 and abs(dnl).max() < 0.02
