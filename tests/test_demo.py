import math

import pytest

from nyacs.demo import byte_from_levels

VDDL = 1.2


def levels(byte, high=VDDL, low=0.0):
    return [high if (byte >> column) & 1 else low for column in range(8)]


def test_bit_order():
    # 0xA5 and 0x5A hold the same bits in the opposite order, so a swapped order fails one of them
    assert byte_from_levels(levels(0xA5), VDDL) == 0xA5
    assert byte_from_levels(levels(0x5A), VDDL) == 0x5A
    assert byte_from_levels(levels(0x01), VDDL) == 0x01


def test_levels_near_the_rails_count():
    assert byte_from_levels(levels(0x3C, high=1.0, low=0.2), VDDL) == 0x3C


def test_undecided_level_fails():
    undecided = levels(0xFF)
    undecided[4] = VDDL / 2
    with pytest.raises(ValueError, match="Q4"):
        byte_from_levels(undecided, VDDL)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_garbled_level_fails(bad):
    garbled = levels(0x00)
    garbled[2] = bad
    with pytest.raises(ValueError, match="Q2"):
        byte_from_levels(garbled, VDDL)


def test_missing_level_fails():
    with pytest.raises(ValueError, match="eight"):
        byte_from_levels(levels(0x0F)[:7], VDDL)
