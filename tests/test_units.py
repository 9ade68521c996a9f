# ==============================================================================
# test_units.py          parameter parser limits and refusals
# ==============================================================================

import pytest

from jigdelay import units


# accepted values and units
@pytest.mark.parametrize("text, microns", [
    ("0.5u", 0.5), ("500n", 0.5), ("0.13u", 0.13), ("130n", 0.13), ("1u", 1.0), ("2", 2.0), (0.13, 0.13), ("1.5e-1u", 0.15),
])
def test_length_units(text, microns):
    assert units.length("l", text, 0.13, 10.0) == pytest.approx(microns)


# a value just past each limit
def test_length_lower_limit():
    assert units.invstk(l="0.13u")["l"] == pytest.approx(0.13)
    with pytest.raises(ValueError, match="^l:"):
        units.invstk(l="0.125u")
    with pytest.raises(ValueError, match="^l:"):
        units.invstk(l=0.125)


def test_stack_limit():
    assert units.invstk(stack="4")["stack"] == 4
    with pytest.raises(ValueError, match="^stack:"):
        units.invstk(stack="5")
    with pytest.raises(ValueError, match="^stack:"):
        units.invstk(stack=0)


def test_width_limits():
    assert units.invstk(wn="0.15u")["wn"] == pytest.approx(0.15)
    assert units.invstk(wp="150n")["wp"] == pytest.approx(0.15)
    with pytest.raises(ValueError, match="^wn:"):
        units.invstk(wn="0.145u")
    with pytest.raises(ValueError, match="^wp:"):
        units.invstk(wp="145n")
    with pytest.raises(ValueError, match="^wn:"):
        units.tgate(wn="0.94u")
    with pytest.raises(ValueError, match="^wp:"):
        units.tgate(wp="1.245u")


def test_sites_limit():
    assert units.tap(sites="1")["sites"] == 1
    with pytest.raises(ValueError, match="^sites:"):
        units.tap(sites="0")


# refused inputs, each naming its parameter
@pytest.mark.parametrize("text, words", [
    ("", "empty"), ("   ", "empty"), ("abc", "cannot read"), ("0.5uu", "unknown suffix"), ("0..5u", "cannot read"),
    ("-0.5u", "negative"), ("0.5m", "milli"), ("500mu", "unknown suffix"), ("0.1234u", "grid"), ("nan", "cannot read"),
])
def test_length_refused(text, words):
    with pytest.raises(ValueError, match=rf"^wp: .*{words}"):
        units.invstk(wp=text)


@pytest.mark.parametrize("text", ["", "x", "-1", "2.5", "1u", True, None])
def test_count_refused(text):
    with pytest.raises(ValueError, match="^nf:"):
        units.invstk(nf=text)
