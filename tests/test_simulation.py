import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import simulation  # noqa: E402


# PROJECT INCLUDES

def test_included_project_file_is_written_out_with_root(tmp_path):
    (tmp_path / "sim").mkdir()
    (tmp_path / "sim/logic.sp").write_text('.model logic d_cosim sim_args=["$ROOT/build/logic.vvp"]\n')
    deck = "Title\n.include sim/logic.sp\nR1 a 0 1k\n"
    expanded = simulation.expand(deck, root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/logic.vvp"]' in expanded
    assert ".include" not in expanded
    assert expanded.index("d_cosim") < expanded.index("R1 a 0 1k")


def test_nested_includes_are_written_out(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/top.sp").write_text(".include cells/leaf.sp\n.subckt top a\n.ends\n")
    (tmp_path / "cells/leaf.sp").write_text(".subckt leaf a\n.ends\n")
    expanded = simulation.expand(".include cells/top.sp\n", root=tmp_path)
    assert expanded.index(".subckt leaf") < expanded.index(".subckt top")


def test_absolute_and_unknown_includes_stay(tmp_path):
    deck = ".include /kit/models.lib\n.include cells/missing.sp\n"
    assert simulation.expand(deck, root=tmp_path) == deck


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(simulation.SimulationError):
        simulation.expand(".include loop.sp\n", root=tmp_path)


# FAILED RUNS

@pytest.mark.parametrize("log", ["Error: measure tstop failed\n",
                                 "Warning: mismatched XSPICE/co-simulator input counts: 21/0.\n"])
def test_error_lines_mark_a_failed_run(log):
    assert simulation.FAILURE.search(log)


def test_clean_log_is_no_failure():
    assert not simulation.FAILURE.search("code_lsb = 1024\nNote: Simulation executed from .control section\n")


# FIGURES FROM A LOG

def test_figures_reads_names_and_values():
    log = "Circuit: x\ncode_error_lsb = 0\nspan_ns = 8.0125\ninl_ps              =  1.912562e+01\nNo. of Data Rows : 12\n"
    found = simulation.figures(log)
    assert found == {"code_error_lsb": 0.0, "span_ns": 8.0125, "inl_ps": 19.12562}


def test_figures_keeps_none_and_skips_words():
    found = simulation.figures("span_ns = none\nmode = fast\n")
    assert found == {"span_ns": None}


def test_missing_figure_fails():
    with pytest.raises(simulation.SimulationError):
        simulation.figure(simulation.figures("garbled output\nspan = \n"), "span_ns")


# NOMINAL HEADER

def test_nominal_header_drops_mismatch_sections_only():
    header = (".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    assert simulation.nominal(header) == (".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerCAP.lib cap_typ\n"
                                    ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")


# NEIGHBOUR CELLS

def test_absent_names_cells_missing_from_the_netlist():
    netlist = ".subckt delay_chain start vctrl\n.ends\n.SUBCKT tap_latches a b\n.ends\n"
    assert simulation.absent(netlist) == ["sampler", "comparator", "downshifter"]


def test_absent_is_empty_for_a_whole_netlist():
    netlist = "".join(f".subckt {name} a b\n.ends\n" for name in simulation.LEAF_CELLS)
    assert simulation.absent(netlist) == []


# CPU OF THE RUNS IN A FOLDER

def test_cpu_under_sums_a_folder_and_its_subfolders(tmp_path, monkeypatch):
    monkeypatch.setattr(simulation, "RUNS_CPU", [(tmp_path / "blocks", 2.0), (tmp_path / "blocks/trip", 3.0),
                                                 (tmp_path / "blocks_old", 40.0), (tmp_path / "level_0", 7.0)])
    assert simulation.cpu_under(tmp_path / "blocks") == 5.0
    assert simulation.cpu_under(tmp_path / "level_0") == 7.0
    assert simulation.cpu_under(tmp_path / "level_1") == 0.0
    assert simulation.cpu_under(tmp_path) == 52.0
