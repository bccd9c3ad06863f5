"""Tests of the mismatch set-up of the calibration benches"""

import pytest

from rapsic.channel_deck import mismatch_header

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_mismatch_is_switched_on_with_the_seed():
    text = mismatch_header(HEADER, 31)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=31" in text
    assert "seed=1 " not in text


def test_header_without_a_seed_is_refused():
    with pytest.raises(SystemExit):
        mismatch_header(HEADER.replace(".option seed=1 \n", ""), 31)
    with pytest.raises(SystemExit):
        mismatch_header(HEADER + ".param MC_MM_SWITCH=0\n", 31)
