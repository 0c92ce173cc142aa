# =============================================================================
# test_session.py -- operating points on one open ngspice process
# =============================================================================

import pytest

from benches import spice
from benches.spice import Detector, Session, close_session

DIVIDER = """* divider
V1 a 0 DC 1
R1 a b 1k
R2 b 0 3k
.end
"""

# A current into a lone capacitor has no operating point: ngspice falls back
# to a transient one after source stepping fails.
NO_OPERATING_POINT = """* no operating point
I1 0 a DC 1m
C1 a 0 1p
V1 b 0 DC 1
R1 b 0 1k
.end
"""

@pytest.fixture
def detector(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcm=0.7\n")
    return Detector(tmp_path, header, header)


# ------------------------------------------------------------------------------
# Source values
# ------------------------------------------------------------------------------

def test_sources_split_the_input_about_the_common_mode(detector):
    values = detector.sources(0.1, 8, 256)
    assert values["vsp"] == pytest.approx(0.75)
    assert values["vsn"] == pytest.approx(0.65)


def test_sources_set_each_code_bit(detector):
    values = detector.sources(0.0, 9, 257)
    assert [values[f"vgain{bit}"] for bit in range(4)] == [1.2, 0.0, 0.0, 1.2]
    assert [values[f"vofs{bit}"] for bit in range(9)] == [1.2] + [0.0] * 7 + [1.2]


def test_sources_of_swapped_codes_differ(detector):
    assert detector.sources(0.0, 1, 256) != detector.sources(0.0, 8, 256)
    assert detector.sources(0.0, 8, 1) != detector.sources(0.0, 8, 256)


@pytest.mark.parametrize("gain, offset", [(16, 256), (-1, 256), (8, 512), (8, -1)])
def test_sources_refuse_codes_out_of_range(detector, gain, offset):
    with pytest.raises(ValueError):
        detector.sources(0.0, gain, offset)


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

@pytest.fixture
def session(tmp_path):
    """Opens sessions on decks and closes every one after the test."""
    opened = []

    def open_session(deck):
        opened.append(Session(tmp_path, deck))
        return opened[-1]

    yield open_session
    for each in opened:
        each.close()


def test_session_answers_each_altered_point(tmp_path, session):
    divider = session(DIVIDER)
    assert divider.op({"v1": 1.0}, {"mid": "v(b)"})["mid"] == pytest.approx(0.75)
    assert divider.op({"v1": 2.0}, {"mid": "v(b)", "top": "v(a)"}) == pytest.approx({"mid": 1.5, "top": 2.0})
    divider.close()
    assert divider.process.returncode == 0
    assert "alter v1 dc=2" in (tmp_path / "session.log").read_text()


def test_session_gives_none_for_a_missing_probe(session):
    assert session(DIVIDER).op({"v1": 1.0}, {"mid": "v(nowhere)"}) is None


def test_session_gives_none_where_the_operating_point_fails(session):
    assert session(NO_OPERATING_POINT).op({"v1": 1.0}, {"node": "v(a)"}) is None


def test_session_refuses_an_unknown_source(session):
    assert session(DIVIDER).op({"vnone": 1.0}, {"mid": "v(b)"}) is None


def test_close_session_without_one_is_harmless():
    spice._SESSION = None
    close_session()
    assert spice._SESSION is None
