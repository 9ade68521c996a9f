# ==============================================================================
# test_widths.py         primitive and cell widths against their targets
# ==============================================================================

import klayout.db as db
import pytest

from jigdelay import build, pcells, tech
from jigdelay.draw import primitives
from jigdelay.draw.canvas import Canvas

LAYERS = tech.lyp_layer_map()

# Targets in sites, each beside the kit cell or cells it is compared with
PRIMITIVES = [
    ("jd_invstk", {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 1}, 3, "sg13g2_inv_1"),
    ("jd_tgate", {"wn": 0.60, "wp": 1.00, "l": 0.13}, 4, "half of sg13g2_mux2_1"),
]
CELLS = [
    ("jd_dly2_1", 6, "sg13g2_buf_1"),
    ("jd_holdfix_1", 6, "sg13g2_buf_1"),
    ("jd_pdly2b_1", 50, "sg13g2_mux4_1 and three sg13g2_buf_1, times 1.5"),
]


def overshoot(name, sites, target):
    """A message where a width passes its target, else None."""
    if sites > target:
        return f"{name} is {sites} sites wide, {sites - target} over its target of {target}"
    return None


def standalone_sites(primitive, params):
    layout = db.Layout()
    layout.dbu = tech.DBU
    drawn = getattr(primitives, primitive)(Canvas(layout.create_cell("probe"), LAYERS), **params)
    return drawn.width // primitives.SITE


@pytest.mark.parametrize("name, params, target, kit", PRIMITIVES)
def test_primitive_width(name, params, target, kit):
    component = getattr(pcells, name)(**params)
    assert overshoot(name, component.info["sites"], target) is None


@pytest.mark.parametrize("name, target, kit", CELLS)
def test_cell_width(name, target, kit):
    _, _, made = build.layout(name, LAYERS)
    assert overshoot(name, made.width // primitives.SITE, target) is None


@pytest.mark.parametrize("name", sorted(build.cells()))
def test_cell_no_wider_than_its_primitives(name):
    _, _, made = build.layout(name, LAYERS)
    alone = sum(standalone_sites(primitive, params) for primitive, params in made.parts)
    assert made.width // primitives.SITE <= alone


@pytest.mark.parametrize("target", [target for _, _, target, _ in PRIMITIVES] + [target for _, target, _ in CELLS])
def test_one_site_over_the_target_fails(target):
    assert overshoot("jd_nokit", target + 1, target) == f"jd_nokit is {target + 1} sites wide, 1 over its target of {target}"
    assert overshoot("jd_nokit", target, target) is None


# ------------------------------------------------------------------------------
# Cost of the placement search
# ------------------------------------------------------------------------------

def examined(monkeypatch, plan, *args):
    """Placements that a plan examines, counted as the pin tabs it sizes."""
    count = [0]
    sized = primitives.tab

    def counting(*tab_args):
        count[0] += 1
        return sized(*tab_args)

    monkeypatch.setattr(primitives, "tab", counting)
    plan(*args)
    return count[0]


@pytest.mark.parametrize("stack, l, nf, origin", [(4, 10000, 16, 0), (4, 10000, 16, 235), (1, 130, 1, 235)])
def test_invstk_search_is_bounded_whatever_the_length(monkeypatch, stack, l, nf, origin):
    count = examined(monkeypatch, primitives.invstk_plan, stack, 300, 500, l, nf, origin, ("A", "Y"), primitives.clearances(None))
    assert 0 < count <= 6 * len(primitives.SEARCH)


@pytest.mark.parametrize("l, origin", [(10000, 0), (130, 235)])
def test_tgate_search_is_bounded_whatever_the_length(monkeypatch, l, origin):
    count = examined(monkeypatch, primitives.tgate_plan, 300, 500, l, origin, ("A", "Y", "EN", "EN_N"), primitives.clearances(None))
    assert 0 < count <= 12 * len(primitives.SEARCH)


@pytest.mark.parametrize("first, second, kept", [((1200, "a"), (1300, "b"), "a"), ((1300, "a"), (1200, "b"), "b"),
                                                 ((1200, "a"), (1200, "b"), "a"), (None, (1200, "b"), "b")])
def test_narrower_plan_kept_in_both_orders(first, second, kept):
    assert primitives.narrower(first, second)[1] == kept
