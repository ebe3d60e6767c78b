import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


# PROJECT INCLUDES

def test_included_project_file_is_written_out_with_root(tmp_path):
    (tmp_path / "sim").mkdir()
    (tmp_path / "sim/logic.sp").write_text('.model logic d_cosim sim_args=["$ROOT/build/logic.vvp"]\n')
    deck = "Title\n.include sim/logic.sp\nR1 a 0 1k\n"
    expanded = trim.expand(deck, root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/logic.vvp"]' in expanded
    assert ".include" not in expanded
    assert expanded.index("d_cosim") < expanded.index("R1 a 0 1k")


def test_nested_includes_are_written_out(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/top.sp").write_text(".include cells/leaf.sp\n.subckt top a\n.ends\n")
    (tmp_path / "cells/leaf.sp").write_text(".subckt leaf a\n.ends\n")
    expanded = trim.expand(".include cells/top.sp\n", root=tmp_path)
    assert expanded.index(".subckt leaf") < expanded.index(".subckt top")


def test_absolute_and_unknown_includes_stay(tmp_path):
    deck = ".include /kit/models.lib\n.include cells/missing.sp\n"
    assert trim.expand(deck, root=tmp_path) == deck


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "loop.sp").write_text(".include loop.sp\n")
    with pytest.raises(trim.SimulationError):
        trim.expand(".include loop.sp\n", root=tmp_path)


# FAILED RUNS

@pytest.mark.parametrize("log", ["Error: measure tstop failed\n",
                                 "Warning: mismatched XSPICE/co-simulator input counts: 21/0.\n"])
def test_error_lines_mark_a_failed_run(log):
    assert trim.FAILURE.search(log)


def test_clean_log_is_no_failure():
    assert not trim.FAILURE.search("code_lsb = 1024\nNote: Simulation executed from .control section\n")
