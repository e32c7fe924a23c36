# Logs of the flop's decks: a failed crossing is no crossing, any other failure stops the run

import pytest

from udal.characterise import clocked
from udal.characterise.deck import DeckError

LOG = """run 0
o_t1                =  4.307354e-10
Error: measure  o_t2  when(WHEN) : out of interval
 meas tran o_t2 when v(q)=0.6 cross=2 failed!
qmax                =  1.253656e+00 at=  3.372808e-10
v(xcell.en) = 1.2
"""


def test_a_failed_crossing_is_none():
    values = clocked.parse(LOG, 1)[0]
    assert values["o_t1"] == pytest.approx(4.307354e-10)
    assert values["o_t2"] is None
    assert values["v_xcell_en"] == 1.2


def test_a_failed_measure_that_must_succeed_fails():
    with pytest.raises(DeckError):
        clocked.parse(LOG.replace("o_t2", "qend"), 1)


def test_a_missing_run_fails():
    with pytest.raises(DeckError, match="missing"):
        clocked.parse(LOG, 2)


def test_a_garbled_value_fails():
    with pytest.raises(DeckError):
        clocked.parse(LOG.replace("1.253656e+00", "nan"), 1)
