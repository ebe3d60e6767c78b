import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import mismatch_record  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "spread_run"


# STATISTICS

def test_sample_sigma_of_a_known_set():
    mean, sigma = mismatch_record.mean_sigma([1024.0, 1025.0, 1022.0])
    assert mean == pytest.approx(1023.6667, abs=1e-4)
    assert sigma == pytest.approx(1.5275, abs=1e-4)


def test_one_value_has_no_sigma():
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.mean_sigma([1024.0])


# READING A RUN

def test_codes_and_flips_of_every_sample_in_order():
    codes, flips = mismatch_record.samples(CASE / "spec/spread")
    assert codes == [1024.0, 1025.0, 1022.0]
    assert flips == [-5.0, 295.0, -650.0]


def test_signoff_line_of_the_spread_row_only():
    value, where, netlist = mismatch_record.signoff_figure(CASE / "spec/values.csv")
    assert value == pytest.approx(1.5275, abs=1e-4)
    assert where == "tt level=1024, sigma of 3 samples"
    assert netlist == "schematic"


def test_values_without_the_row_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nfunction,tt,0,LSB,schematic\n")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.signoff_figure(tmp_path / "values.csv")


def test_garbled_signoff_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nmismatch_spread,tt,,LSB,schematic\n")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.signoff_figure(tmp_path / "values.csv")


@pytest.mark.parametrize("log", ["code_lsb = 1024\n", "flip_ps = fast\n", "flip_ps = 3\nflip_ps = 4\n"])
def test_missing_garbled_or_repeated_flip_fails(log):
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.figure(log, "flip_ps", "case")


def test_codes_and_flips_must_pair():
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.record([1024.0, 1025.0, 1022.0], [-5.0, 295.0], (1.5, "tt", "schematic"), "make mismatch")


# RECORD

def test_record_holds_both_sigmas_in_lsb():
    text = mismatch_record.record([1024.0, 1025.0, 1022.0], [-5.0, 295.0, -650.0], (1.5275, "tt", "schematic"),
                                  "make mismatch")
    assert "| code_lsb | 1023.667 | 1.528 | 1.528 |" in text
    assert "| flip_ps | -120.0 | 482.9 | 0.966 |" in text
    assert "3 mismatch samples" in text
    assert "schematic netlists" in text


def test_main_writes_the_record(tmp_path):
    output = tmp_path / "records" / "spread.md"
    assert mismatch_record.main([str(CASE), str(output)]) == 0
    assert "| flip_ps | -120.0 | 482.9 | 0.966 |" in output.read_text()


def test_main_fails_on_a_run_without_sample_logs(tmp_path):
    shutil.copytree(CASE / "spec", tmp_path / "spec", ignore=shutil.ignore_patterns("spread"))
    assert mismatch_record.main([str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


# CHAIN RECORD

CHAIN = pathlib.Path(__file__).resolve().parent / "cases" / "chain_run"


def test_chain_samples_in_order():
    found = mismatch_record.chain_samples(CHAIN / "spec/chain")
    assert found == [(23.0, 8.0, 0.622, 10.5), (26.0, 8.01, 0.622, 12.5), (29.0, 8.02, 0.622, 11.0)]


def test_chain_record_worst_is_the_largest_error_in_either_order():
    samples = [(29.0, 8.02, 0.622, 11.0), (23.0, 8.0, 0.622, 12.5), (26.0, 8.01, 0.622, 10.5)]
    text = mismatch_record.chain_record(samples, "extracted", "make chain-mismatch")
    assert "| integral error (ps) | 26.0 | 3.0 | 29.0 |" in text
    assert "| span (ns) | 8.0100 | 0.0100 | 8.0000 to 8.0200 |" in text
    assert "| clearing after start falls (ns) | 11.33 | 1.04 | 12.50 |" in text
    text = mismatch_record.chain_record(list(reversed(samples)), "extracted", "make chain-mismatch")
    assert "| 29.0 |" in text


def test_chain_record_refuses_samples_trimmed_apart():
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.chain_record([(23.0, 8.0, 0.622, 10.5), (26.0, 8.01, 0.640, 10.5)], "extracted", "x")


def test_chain_netlist_reads_the_extracted_chain():
    assert mismatch_record.chain_netlist(CHAIN).startswith("extracted")


def test_chain_netlist_missing_fails(tmp_path):
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.chain_netlist(tmp_path)


def test_chain_sample_without_span_fails(tmp_path):
    sample = tmp_path / "spec/chain/tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "command.log").write_text("vctrl_v = 0.62\ninl_ps = 23\n")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.chain_samples(tmp_path / "spec/chain")
