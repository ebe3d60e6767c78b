import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import delay_chain  # noqa: E402


def test_stop_route_runs_past_sixteen_latches():
    assert delay_chain.stop_route_length() == pytest.approx(16 * delay_chain.STAGE_PITCH)
    assert delay_chain.stop_route_length(pitch=2.5, latches=8) == pytest.approx(20.0)


def test_tap_stub_reaches_the_strip_edge():
    assert delay_chain.tap_stub_length() == pytest.approx(delay_chain.WIDTH - delay_chain.TAP_STUB_START)
    assert delay_chain.TAP_STUB_START + delay_chain.tap_stub_length() == pytest.approx(delay_chain.WIDTH)


@pytest.mark.parametrize("height, count", [(0.3, 1), (0.6, 1), (0.64, 2), (1.0, 3), (2.4, 7)])
def test_contact_column_count(height, count):
    assert len(delay_chain.column_contacts(height)) == count


def test_contact_column_is_centred():
    centres = delay_chain.column_contacts(1.2)
    assert centres[0] + centres[-1] == pytest.approx(1.2)
    assert [b - a for a, b in zip(centres, centres[1:])] == pytest.approx([delay_chain.CONT_PITCH] * (len(centres) - 1))


def test_strip_lengths():
    # starved stack: contact, 2 um gate, gap, 0.13 um gate, contact
    assert delay_chain.mos_width(["c", (2.0, 0.3), (0.13, 0.3), "c"]) == pytest.approx(3.19)
    # the dummy's contact in the gap keeps the same length
    assert delay_chain.mos_width(["c", (2.0, 0.3), "c", (0.13, 0.3), "c"]) == pytest.approx(3.19)
    assert delay_chain.mos_width(["c", (0.13, 0.6), "c"]) == pytest.approx(0.81)
    # narrow devices keep more room between contact and gate
    assert delay_chain.mos_width(["c", (0.6, 0.15), "c"]) == pytest.approx(1.34)
