# ==============================================================================
# test_userblock.py      a user's design built through flow/jigdelay.mk
# ==============================================================================
# `make userblock` runs the whole flow of OpenROAD-flow-scripts on
# tests/cases/userblock, whose config.mk sets only its design, floorplan and the
# include line. Every jd instance of its RTL must reach the final database,
# dont_touch, with VDD on the net VDD and VSS on the net VSS.

import copy
import re
from pathlib import Path

import pytest

from test_block import read_database, rtl_instances, row_cells

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests/cases/userblock"
RTL = CASE / "userblock.v"
DATABASE = ROOT / "build/userblock/6_final.odb"
FLIP_FLOPS = 17
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def problems(database, rtl):
    """Every jd instance of the RTL that the database lacks, leaves to the resizer or leaves unpowered."""
    found = []
    instances, nets = database["instances"], database["nets"]
    for name, (master, _) in rtl.items():
        if not master.startswith("jd_"):
            continue
        if name not in instances:
            found.append(f"{name} ({master}) is missing")
            continue
        entry = instances[name]
        if entry["master"] != master:
            found.append(f"{name} is {entry['master']}, not {master}")
        if not entry["dont_touch"]:
            found.append(f"{name} ({master}) is not dont_touch")
        for pin, kind in SUPPLIES.items():
            net = entry["pins"].get(pin)
            if net != pin:
                found.append(f"{name}/{pin} is on {net or 'no net'}, not {pin}")
            elif nets.get(net, {}).get("type") != kind:
                found.append(f"net {net} is {nets.get(net, {}).get('type')}, not {kind}")
    return found


def flip_flops(database):
    return sum(1 for entry in database["instances"].values() if re.match(r"sg13g2_df", entry["master"]))


# ------------------------------------------------------------------------------
# The built design
# ------------------------------------------------------------------------------

def test_rtl_instantiates_every_row_cell():
    masters = {master for master, _ in rtl_instances(RTL.read_text(), set()).values()}
    assert sorted(masters) == row_cells()


def test_config_sets_nothing_of_the_library_but_the_include():
    text = re.sub(r"#.*", "", (CASE / "config.mk").read_text())
    assert "include $(JIGDELAY_HOME)/flow/jigdelay.mk" in text
    for name in ("ADDITIONAL_", "DONT_USE", "DONT_TOUCH", "_TCL", "GPL_", "SKIP_"):
        assert name not in text, name


def test_every_jd_instance_is_placed_routed_and_powered(tmp_path):
    database = read_database(DATABASE, tmp_path)
    assert problems(database, rtl_instances(RTL.read_text(), set())) == []
    assert flip_flops(database) == FLIP_FLOPS


# ------------------------------------------------------------------------------
# The check on made-up databases
# ------------------------------------------------------------------------------

def made_up():
    rtl = rtl_instances(RTL.read_text(), set())
    instances = {name: {"master": master, "type": "CORE", "dont_touch": True,
                        "pins": {**pins, "VDD": "VDD", "VSS": "VSS"}}
                 for name, (master, pins) in rtl.items()}
    nets = {"VDD": {"type": "POWER", "drivers": []}, "VSS": {"type": "GROUND", "drivers": []}}
    return {"instances": instances, "nets": nets}, rtl


def test_made_up_database_passes():
    database, rtl = made_up()
    assert problems(database, rtl) == []


def test_unconnected_supply_fails():
    database, rtl = made_up()
    del database["instances"]["hold_fix"]["pins"]["VDD"]
    assert problems(database, rtl) == ["hold_fix/VDD is on no net, not VDD"]


def test_swapped_supplies_fail():
    database, rtl = made_up()
    pins = database["instances"]["tap_select"]["pins"]
    pins["VDD"], pins["VSS"] = "VSS", "VDD"
    assert problems(database, rtl) == ["tap_select/VDD is on VSS, not VDD", "tap_select/VSS is on VDD, not VSS"]


def test_supply_net_of_the_wrong_kind_fails():
    database, rtl = made_up()
    database["nets"]["VSS"]["type"] = "SIGNAL"
    assert "net VSS is SIGNAL, not GROUND" in problems(database, rtl)


def test_removed_instance_fails():
    database, rtl = made_up()
    del database["instances"]["delay_gate"]
    assert problems(database, rtl) == ["delay_gate (jd_dly2_1) is missing"]


def test_instance_left_to_the_resizer_fails():
    database, rtl = made_up()
    changed = copy.deepcopy(database)
    changed["instances"]["delay_gate"]["dont_touch"] = False
    changed["instances"]["hold_fix"]["master"] = "sg13g2_buf_1"
    assert problems(changed, rtl) == ["hold_fix is sg13g2_buf_1, not jd_holdfix_1",
                                      "delay_gate (jd_dly2_1) is not dont_touch"]


def test_missing_database_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no database"):
        read_database(tmp_path / "nokit/6_final.odb", tmp_path)
