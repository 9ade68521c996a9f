# ==============================================================================
# test_pcells.py         primitives through the gdsfactory host
# ==============================================================================

import pytest

from jigdelay import pcells, tech

import rowcheck

LAYERS = tech.lyp_layer_map()
INVERTER_PINS = ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("stack, l, nf", [(1, 0.13, 1), (4, 0.13, 1), (1, 0.5, 1), (4, 1.0, 1), (2, 0.13, 2), (1, 0.13, 4)])
def test_invstk(stack, l, nf):
    component = pcells.jd_invstk(stack=stack, wn=0.3, wp=0.5, l=l, nf=nf)
    cell = component.kdb_cell
    assert rowcheck.row_problems(cell, LAYERS, INVERTER_PINS) == []
    count = stack * nf
    length = round(l * 1000)
    assert rowcheck.gates(cell, LAYERS) == sorted([("n", length, 300)] * count + [("p", length, 500)] * count)


def test_invstk_narrow_devices_use_wider_contact_pads():
    cell = pcells.jd_invstk(stack=2, wn=0.15, wp=0.15, l=0.13, nf=1).kdb_cell
    assert rowcheck.row_problems(cell, LAYERS, INVERTER_PINS) == []
    assert rowcheck.gates(cell, LAYERS) == [("n", 130, 150)] * 2 + [("p", 130, 150)] * 2


def test_tgate():
    cell = pcells.jd_tgate(wn=0.3, wp=0.5, l=0.13).kdb_cell
    assert rowcheck.row_problems(cell, LAYERS, ["A", "Y", "EN", "EN_N", "VDD", "VSS"]) == []
    assert rowcheck.gates(cell, LAYERS) == [("n", 130, 300), ("p", 130, 500)]


@pytest.mark.parametrize("sites", [1, 2, 7])
def test_tap(sites):
    component = pcells.jd_tap(sites=sites)
    assert rowcheck.row_problems(component.kdb_cell, LAYERS, ["VDD", "VSS"]) == []
    assert component.info["sites"] == sites
    assert rowcheck.gates(component.kdb_cell, LAYERS) == []


def test_refused_size_names_its_parameter():
    with pytest.raises(ValueError, match="^stack:"):
        pcells.jd_invstk(stack=5)
