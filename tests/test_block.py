# ==============================================================================
# test_block.py          masters of the routed ph4bank variants
# ==============================================================================

import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "block"))

import digests  # noqa: E402

RTL = ROOT / "block/ph4bank.v"
DUMP = Path(__file__).parent / "odb_dump.py"
VARIANT_DEFINES = {"bare": set(), "fixed": {"PH4BANK_FIXED"}}
HOLD_FIX = "jd_holdfix_1"
FILL = re.compile(r"sg13g2_fill_\d+$")
CLOCK_BUFFER = re.compile(r"sg13g2_(buf|inv)_\d+$")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}
JD_OUTPUTS = ("X", "PH1", "PH2", "PH3", "PH4")


def row_cells():
    return sorted(path.stem for path in (ROOT / "lef").glob("jd_*.lef"))


# ------------------------------------------------------------------------------
# RTL
# ------------------------------------------------------------------------------

def preprocess(text, defines):
    """Lines of `text` that `ifdef, `ifndef, `else and `endif keep for `defines`."""
    kept, stack = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        directive = words[0] if words and words[0].startswith("`") else None
        if directive in ("`ifdef", "`ifndef"):
            if len(words) < 2:
                raise ValueError(f"line {number}: {directive} names no macro")
            stack.append((words[1] in defines) == (directive == "`ifdef"))
        elif directive == "`else":
            if not stack:
                raise ValueError(f"line {number}: `else without `ifdef")
            stack[-1] = not stack[-1]
        elif directive == "`endif":
            if not stack:
                raise ValueError(f"line {number}: `endif without `ifdef")
            stack.pop()
        elif directive is not None:
            raise ValueError(f"line {number}: directive {directive} is not read")
        elif all(stack):
            kept.append(line)
    if stack:
        raise ValueError("`ifdef without `endif")
    return "\n".join(kept)


def rtl_instances(text, defines):
    """{instance: (master, {pin: net})} of the kit and jd cells in a Verilog module."""
    body = re.sub(r"//.*", "", preprocess(text, defines))
    instances = {}
    for master, name, ports in re.findall(r"\b(\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, re.S):
        if master in KEYWORDS or not master.startswith(("sg13g2_", "jd_")):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", ports))
        if not pins:
            raise ValueError(f"instance {name} of {master} connects no pin by name")
        if name in instances:
            raise ValueError(f"instance {name} is declared twice")
        instances[name] = (master, pins)
    if not instances:
        raise ValueError("no kit or jd instance in the RTL")
    return instances


def rtl_ports(text):
    """Port bits of a Verilog module, such as clk and din[3]."""
    bits = []
    for width, names in re.findall(r"\b(?:input|output|inout)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*"
                                   r"([\w\s,]+?)\s*[,;)]", re.sub(r"//.*", "", text)):
        for name in names.split(","):
            name = name.strip()
            if not width:
                bits.append(name)
                continue
            high, low = (int(value) for value in re.findall(r"\d+", width))
            bits += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
    if not bits:
        raise ValueError("the RTL declares no port")
    return bits


def rtl_connections(text, defines):
    """Sets of the instance pins and ports that one RTL net joins, with every assign followed."""
    kept = re.sub(r"//.*", "", preprocess(text, defines))
    instances = rtl_instances(text, defines)
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for left, right in re.findall(r"\bassign\s+([\w\[\]]+)\s*=\s*([\w\[\]]+)\s*;", kept):
        joined[root(left)] = root(right)
    members = {}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            members.setdefault(root(net), set()).add(f"{name}/{pin}")
    for port in rtl_ports(text):
        members.setdefault(root(port), set()).add(f"port {port}")
    return {frozenset(found) for found in members.values()}


def connection_problems(database, rtl_text, defines):
    """Every set of RTL instance pins and ports that no single net of the database joins alone."""
    rtl = rtl_instances(rtl_text, defines)
    members = {}
    for name, entry in database["instances"].items():
        if name not in rtl:
            continue
        for pin, net in entry["pins"].items():
            if pin in rtl[name][1]:
                members.setdefault(net, set()).add(f"{name}/{pin}")
    for net, entry in database["nets"].items():
        for port in entry.get("ports", []):
            members.setdefault(net, set()).add(f"port {port}")
    final = {frozenset(found): net for net, found in members.items()}
    found = []
    for wanted in sorted(rtl_connections(rtl_text, defines), key=sorted):
        if wanted not in final:
            nets = sorted({net for net, joined in members.items() if joined & wanted})
            found.append(f"the RTL joins {', '.join(sorted(wanted))}; the database splits or extends them "
                         f"over {', '.join(nets) or 'no net'}")
    return found


# ------------------------------------------------------------------------------
# Final database
# ------------------------------------------------------------------------------

def read_database(path, folder):
    """Instances and nets of an OpenDB database, through openroad -python."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no database {path}; run make block")
    tool = shutil.which("openroad")
    if tool is None:
        raise FileNotFoundError("openroad is not on PATH")
    output = Path(folder) / f"{path.parent.name}.json"
    ran = subprocess.run([tool, "-python", "-exit", str(DUMP), str(path), str(output)],
                         capture_output=True, text=True)
    if ran.returncode != 0 or not output.is_file():
        raise RuntimeError(f"openroad could not read {path}: {ran.stdout[-400:]}{ran.stderr[-400:]}")
    return json.loads(output.read_text())


def problems(database, rtl, variant, library):
    """Every way in which a final database departs from the RTL's own cells."""
    found = []
    instances, nets = database["instances"], database["nets"]
    drivers = {name: net["drivers"] for name, net in nets.items()}

    def clock_buffer(name):
        entry = instances[name]
        return (CLOCK_BUFFER.match(entry["master"]) is not None
                and all(nets[net]["type"] == "CLOCK" for pin, net in entry["pins"].items()
                        if pin not in ("VDD", "VSS")))

    # RTL instances, each by name with its own master
    for name, (master, _) in rtl.items():
        if name not in instances:
            found.append(f"{name} ({master}) is missing")
        elif instances[name]["master"] != master:
            found.append(f"{name} is {instances[name]['master']}, not {master}")
        elif master.startswith("jd_") and not instances[name]["dont_touch"]:
            found.append(f"{name} ({master}) is not dont_touch")

    # Cells added by the flow
    for name, entry in instances.items():
        if name in rtl:
            continue
        master = entry["master"]
        if FILL.match(master) or entry["type"] == "CORE_WELLTAP":
            continue
        if clock_buffer(name):
            continue
        found.append(f"{name} ({master}) is neither an RTL cell, a clock-tree buffer, fill nor tap")

    # Clock pins that the RTL drives from a jd cell keep that driver
    for name, (master, pins) in rtl.items():
        source = [f"{other}/{pin}" for other, (other_master, other_pins) in rtl.items()
                  if other_master.startswith("jd_") for pin in JD_OUTPUTS
                  if "CLK" in pins and other_pins.get(pin) == pins["CLK"]]
        if not source or name not in instances:
            continue
        final = instances[name]["pins"].get("CLK")
        if drivers.get(final) != [source[0]]:
            found.append(f"{name}/CLK is driven by {drivers.get(final)}, not {source[0]}")

    # Masters that each variant must or must not hold
    masters = [entry["master"] for entry in instances.values()]
    wanted = sum(1 for master, _ in rtl.values() if master == HOLD_FIX)
    if variant == "bare" and HOLD_FIX in masters:
        found.append(f"bare holds {masters.count(HOLD_FIX)} {HOLD_FIX}")
    if variant == "fixed":
        if wanted == 0 or masters.count(HOLD_FIX) != wanted:
            found.append(f"fixed holds {masters.count(HOLD_FIX)} {HOLD_FIX}, the RTL {wanted}")
        for cell in library:
            if cell not in masters:
                found.append(f"fixed does not use the row cell {cell}")
    return found


# ------------------------------------------------------------------------------
# Routed variants
# ------------------------------------------------------------------------------

def refusal(root, folder):
    """Why a routed variant in folder cannot be counted: its inputs changed since it was built."""
    try:
        return [f"{folder.name} is older than its inputs: {change}" for change in digests.stale(root, folder)]
    except digests.StaleError as error:
        return [f"{folder.name}: {error}"]


@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_variant_holds_only_its_own_cells(variant, tmp_path):
    assert refusal(ROOT, ROOT / f"build/block/{variant}") == []
    rtl = rtl_instances(RTL.read_text(), VARIANT_DEFINES[variant])
    database = read_database(ROOT / f"build/block/{variant}/6_final.odb", tmp_path)
    assert problems(database, rtl, variant, row_cells()) == []


@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_variant_keeps_the_nets_of_the_rtl(variant, tmp_path):
    assert refusal(ROOT, ROOT / f"build/block/{variant}") == []
    database = read_database(ROOT / f"build/block/{variant}/6_final.odb", tmp_path)
    assert connection_problems(database, RTL.read_text(), VARIANT_DEFINES[variant]) == []


def copy_of_inputs(folder):
    """The project's inputs of the block, copied into folder; the kit's stay under PDK_ROOT."""
    for name, path in digests.files(ROOT).items():
        if not name.startswith("$PDK_ROOT/"):
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(path, folder / name)


def test_block_older_than_its_rtl_is_refused(tmp_path):
    copy_of_inputs(tmp_path)
    folder = tmp_path / "build/block/fixed"
    digests.write(tmp_path, folder)
    assert refusal(tmp_path, folder) == []

    rtl = tmp_path / "block/ph4bank.v"
    rtl.write_text(rtl.read_text() + "// touched\n")
    assert refusal(tmp_path, folder) == ["fixed is older than its inputs: block/ph4bank.v changed"]
    sys.path.insert(0, str(ROOT / "block"))
    import hold_study
    missing = " is missing; build the block with make block"
    assert hold_study.stale(tmp_path, "build/block") == [
        "bare: " + str(tmp_path / "build/block/bare" / digests.LIST) + missing,
        "bare: " + str(tmp_path / "build/block/bare" / digests.OUTPUT_LIST) + missing,
        "fixed is older than its inputs: block/ph4bank.v changed",
        "fixed: " + str(folder / digests.OUTPUT_LIST) + missing]


def test_new_or_removed_input_is_refused(tmp_path):
    copy_of_inputs(tmp_path)
    folder = tmp_path / "build/block/bare"
    digests.write(tmp_path, folder)
    shutil.copy(tmp_path / "lef/jd_dly2_1.lef", tmp_path / "lef/jd_nocell_1.lef")
    (tmp_path / "flow/lift.tcl").unlink()
    assert refusal(tmp_path, folder) == ["bare is older than its inputs: flow/lift.tcl is gone",
                                         "bare is older than its inputs: lef/jd_nocell_1.lef is new"]


def test_digest_listed_twice_is_refused(tmp_path):
    folder = tmp_path / "bare"
    folder.mkdir()
    line = "0" * 64 + "  block/ph4bank.v\n"
    (folder / digests.LIST).write_text(line + line)
    assert refusal(ROOT, folder) == [f"bare: {folder / digests.LIST}, line 2: block/ph4bank.v is listed twice"]


def test_changed_or_missing_result_of_the_flow_is_refused(tmp_path):
    folder = tmp_path / "fixed"
    folder.mkdir()
    for name in digests.OUTPUTS[:3]:
        (folder / name).write_text(f"{name}\n")
    digests.write_outputs(folder)
    assert digests.changed_outputs(folder) == []
    (folder / "6_final.sdc").write_text("set_clock_latency 0.05 [all_clocks]\n")
    (folder / "6_final.v").unlink()
    assert digests.changed_outputs(folder) == ["6_final.sdc changed", "6_final.v is gone"]
    (folder / "6_final.v").write_text("6_final.v\n")
    (folder / digests.OUTPUT_LIST).write_text("0" * 64 + "  6_final.sdc\n")
    assert digests.changed_outputs(folder)[:2] == ["6_final.v is not listed", "6_final.spef is not listed"]
    (folder / "6_final.spef").unlink()
    with pytest.raises(digests.StaleError, match="holds no 6_final.spef"):
        digests.write_outputs(folder)


def test_garbled_or_missing_digest_list_is_refused(tmp_path):
    folder = tmp_path / "bare"
    assert refusal(ROOT, folder) == [f"bare: {folder / digests.LIST} is missing; build the block with make block"]
    folder.mkdir()
    (folder / digests.LIST).write_text("0123  block/ph4bank.v\n")
    assert refusal(ROOT, folder) == [f"bare: {folder / digests.LIST}, line 1: cannot read '0123  block/ph4bank.v'"]


# ------------------------------------------------------------------------------
# The count on made-up databases
# ------------------------------------------------------------------------------

def made_up(variant):
    """A clean database of the RTL: its own cells, one clock buffer and fill."""
    rtl = rtl_instances(RTL.read_text(), VARIANT_DEFINES[variant])
    instances, nets = {}, {}
    for name, (master, pins) in rtl.items():
        instances[name] = {"master": master, "type": "CORE", "dont_touch": master.startswith("jd_"),
                           "pins": dict(pins)}
        for pin, net in pins.items():
            nets.setdefault(net, {"type": "SIGNAL", "drivers": []})
            if pin == "Q" or (master.startswith("jd_") and pin in JD_OUTPUTS):
                nets[net]["drivers"].append(f"{name}/{pin}")
    for name, (master, pins) in rtl.items():
        if "CLK" in pins:
            nets[pins["CLK"]]["type"] = "CLOCK"
    nets["clk"]["type"] = "CLOCK"
    instances["clkbuf_0_clk"] = {"master": "sg13g2_buf_4", "type": "CORE", "dont_touch": False,
                                 "pins": {"A": "clk", "X": "clk", "VDD": "VDD", "VSS": "VSS"}}
    instances["FILLER_0_0"] = {"master": "sg13g2_fill_2", "type": "CORE_SPACER", "dont_touch": False,
                               "pins": {"VDD": "VDD", "VSS": "VSS"}}
    return {"instances": instances, "nets": nets}, rtl


@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_made_up_database_passes(variant):
    database, rtl = made_up(variant)
    assert problems(database, rtl, variant, row_cells()) == []


def test_hold_fix_in_bare_fails():
    database, rtl = made_up("bare")
    database["instances"]["extra_fix"] = {"master": HOLD_FIX, "type": "CORE", "dont_touch": True,
                                          "pins": {"A": "direct_0", "X": "direct_0"}}
    assert any("bare holds 1 jd_holdfix_1" in line for line in problems(database, rtl, "bare", row_cells()))


def test_fixed_one_hold_fix_short_fails():
    database, rtl = made_up("fixed")
    del database["instances"]["hold_fix_3"]
    found = problems(database, rtl, "fixed", row_cells())
    assert "hold_fix_3 (jd_holdfix_1) is missing" in found
    assert any("fixed holds 7 jd_holdfix_1, the RTL 8" in line for line in found)


def test_fixed_one_hold_fix_over_fails():
    database, rtl = made_up("fixed")
    database["instances"]["hold_fix_8"] = copy.deepcopy(database["instances"]["hold_fix_0"])
    assert any("fixed holds 9 jd_holdfix_1, the RTL 8" in line
               for line in problems(database, rtl, "fixed", row_cells()))


def test_fixed_without_a_row_cell_fails():
    database, rtl = made_up("fixed")
    found = problems(database, rtl, "fixed", row_cells() + ["jd_dly4_1"])
    assert found == ["fixed does not use the row cell jd_dly4_1"]


def test_signal_buffer_fails():
    database, rtl = made_up("bare")
    database["instances"]["hold1"] = {"master": "sg13g2_buf_1", "type": "CORE", "dont_touch": False,
                                      "pins": {"A": "direct_0", "X": "direct_0"}}
    assert problems(database, rtl, "bare", row_cells()) == [
        "hold1 (sg13g2_buf_1) is neither an RTL cell, a clock-tree buffer, fill nor tap"]


def test_decap_fails():
    database, rtl = made_up("fixed")
    database["instances"]["FILLER_0_1"] = {"master": "sg13g2_decap_4", "type": "CORE_SPACER",
                                           "dont_touch": False, "pins": {}}
    assert problems(database, rtl, "fixed", row_cells()) == [
        "FILLER_0_1 (sg13g2_decap_4) is neither an RTL cell, a clock-tree buffer, fill nor tap"]


def test_resized_flip_flop_fails():
    database, rtl = made_up("bare")
    database["instances"]["bank_a_0"]["master"] = "sg13g2_dfrbpq_2"
    assert problems(database, rtl, "bare", row_cells()) == ["bank_a_0 is sg13g2_dfrbpq_2, not sg13g2_dfrbpq_1"]


def test_jd_cell_without_dont_touch_fails():
    database, rtl = made_up("fixed")
    database["instances"]["phase_gen"]["dont_touch"] = False
    assert problems(database, rtl, "fixed", row_cells()) == ["phase_gen (jd_ph4gen_1) is not dont_touch"]


def test_buffered_phase_net_fails():
    database, rtl = made_up("bare")
    database["nets"]["clk_b"]["drivers"] = ["clkbuf_0_clk_b/X"]
    found = problems(database, rtl, "bare", row_cells())
    assert "bank_b_0/CLK is driven by ['clkbuf_0_clk_b/X'], not phase_gen/PH2" in found
    assert len(found) == 8


# ------------------------------------------------------------------------------
# Nets against the RTL on made-up databases
# ------------------------------------------------------------------------------

def made_up_nets(variant):
    """A database whose nets are exactly those of the RTL, each named by one of its RTL nets."""
    text = RTL.read_text()
    instances, nets = {}, {}
    for number, joined in enumerate(sorted(rtl_connections(text, VARIANT_DEFINES[variant]), key=sorted)):
        net = f"net_{number}"
        nets[net] = {"type": "SIGNAL", "drivers": [], "ports": []}
        for member in joined:
            if member.startswith("port "):
                nets[net]["ports"].append(member[len("port "):])
                continue
            name, pin = member.split("/")
            instances.setdefault(name, {"pins": {"VDD": "VDD", "VSS": "VSS"}})["pins"][pin] = net
    return {"instances": instances, "nets": nets}


def net_of(database, instance, pin):
    return database["instances"][instance]["pins"][pin]


@pytest.mark.parametrize("variant", ["bare", "fixed"])
def test_made_up_nets_pass(variant):
    assert connection_problems(made_up_nets(variant), RTL.read_text(), VARIANT_DEFINES[variant]) == []


def test_rtl_connections_follow_assigns():
    joined = rtl_connections(RTL.read_text(), VARIANT_DEFINES["bare"])
    assert frozenset({"bank_a_0/Q", "bank_b_0/D"}) in joined
    assert frozenset({"phase_gen/CLK", "port clk"}) in joined
    assert frozenset({"bank_b_4/Q", "inner_delay_ab/A", "port dout[4]"}) in joined


def test_d_pin_wired_past_its_fix_fails():
    database = made_up_nets("fixed")
    database["instances"]["bank_b_0"]["pins"]["D"] = net_of(database, "bank_a_0", "Q")
    found = connection_problems(database, RTL.read_text(), VARIANT_DEFINES["fixed"])
    assert len(found) == 2 and any("bank_a_0/Q, bank_b_0/D" not in line and "bank_b_0/D" in line
                                   for line in found), found


def test_flip_flop_on_the_wrong_phase_fails():
    database = made_up_nets("bare")
    database["instances"]["bank_d_3"]["pins"]["CLK"] = net_of(database, "bank_c_0", "CLK")
    found = connection_problems(database, RTL.read_text(), VARIANT_DEFINES["bare"])
    assert any("bank_d_3/CLK" in line and "phase_gen/PH4" in line for line in found), found


def test_buffer_on_a_phase_net_fails():
    database = made_up_nets("bare")
    phase = net_of(database, "phase_gen", "PH2")
    database["nets"]["buffered"] = {"type": "CLOCK", "drivers": [], "ports": []}
    database["instances"]["bank_b_7"]["pins"]["CLK"] = "buffered"
    found = connection_problems(database, RTL.read_text(), VARIANT_DEFINES["bare"])
    assert found == [f"the RTL joins {', '.join(sorted(f'bank_b_{n}/CLK' for n in range(8)))}, phase_gen/PH2; "
                     f"the database splits or extends them over buffered, {phase}"]


def test_two_rtl_nets_joined_fail():
    database = made_up_nets("bare")
    database["instances"]["bank_a_6"]["pins"]["Q"] = net_of(database, "bank_a_7", "Q")
    assert len(connection_problems(database, RTL.read_text(), VARIANT_DEFINES["bare"])) == 2


def test_port_bits_of_the_rtl():
    ports = rtl_ports(RTL.read_text())
    assert ports[:5] == ["clk", "rst_a_n", "rst_b_n", "rst_c_n", "rst_d_n"]
    assert len(ports) == 5 + 16 + 16 and "dout[15]" in ports


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_missing_database_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no database"):
        read_database(tmp_path / "nokit/6_final.odb", tmp_path)


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled/6_final.odb"
    garbled.parent.mkdir()
    garbled.write_bytes(b"not an OpenDB database\n" * 8)
    with pytest.raises(RuntimeError, match="could not read"):
        read_database(garbled, tmp_path)


def test_rtl_variants():
    bare = rtl_instances(RTL.read_text(), VARIANT_DEFINES["bare"])
    fixed = rtl_instances(RTL.read_text(), VARIANT_DEFINES["fixed"])
    assert sorted(set(fixed) - set(bare)) == [f"hold_fix_{index}" for index in range(8)]
    assert [master for master, _ in bare.values()].count("sg13g2_dfrbpq_1") == 32


def test_preprocessor_refuses_open_and_unknown_directives():
    with pytest.raises(ValueError, match="without `endif"):
        preprocess("`ifdef PH4BANK_FIXED\nwire a;\n", set())
    with pytest.raises(ValueError, match="`else without"):
        preprocess("`else\n", set())
    with pytest.raises(ValueError, match="is not read"):
        preprocess("`define PH4BANK_FIXED\n", set())
