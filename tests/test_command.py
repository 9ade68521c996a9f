# ==============================================================================
# test_command.py        inputs and run folder of command-form benches
# ==============================================================================

import pytest

from jigdelay.command import SPICEINIT, CommandError, corner_inputs, ngspice, other_analysis, run_folder, supply


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A netlist, a header and a kit with a .spiceinit, as signoff sets them."""
    netlist, header, kit = tmp_path / "cell.spice", tmp_path / "header.spice", tmp_path / "pdk"
    netlist.write_text(".subckt cell a y vdd vss\n.ends\n")
    header.write_text(".lib cornerMOSlv.lib mos_tt\n")
    (kit / SPICEINIT).parent.mkdir(parents=True)
    (kit / SPICEINIT).write_text("* kit start-up\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "PDK_ROOT": kit}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return tmp_path


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_signoff_inputs_read_back(signoff):
    assert corner_inputs("cell", None, "") == (str(signoff / "header.spice"), str(signoff / "cell.spice"),
                                               str(signoff / "pdk"))


def test_missing_netlist_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "absent.spice"))
    with pytest.raises(CommandError, match="^cell: no netlist"):
        corner_inputs("cell", None, "")


def test_own_corner_under_signoff_fails(signoff):
    with pytest.raises(CommandError, match="so --process cannot be given"):
        corner_inputs("cell", None, "--process")


def test_missing_header_fails(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff / "absent.spice"))
    with pytest.raises(CommandError, match="^cell: no header"):
        corner_inputs("cell", None, "")


def test_unset_kit_fails(signoff, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CommandError, match="^PDK_ROOT is not set$"):
        corner_inputs("cell", None, "")


@pytest.mark.parametrize("given, refused", [(0.0, True), (-1.2, True), (0.001, False), (1.2, False)])
def test_supply_at_its_limit(given, refused):
    if refused:
        with pytest.raises(CommandError, match="cannot be simulated"):
            supply("cell", given)
    else:
        assert supply("cell", given) == given


def test_supply_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert supply("cell", None) == 1.08


# ------------------------------------------------------------------------------
# Run folder and log
# ------------------------------------------------------------------------------

def test_run_folder_gets_the_kits_spiceinit(signoff):
    folder = run_folder(str(signoff / "run"), "bench", "cell", str(signoff / "pdk"))
    assert (folder / ".spiceinit").read_text() == "* kit start-up\n"


def test_run_folder_without_a_spiceinit_fails(signoff):
    (signoff / "pdk" / SPICEINIT).unlink()
    with pytest.raises(CommandError, match="cannot copy the kit's .spiceinit"):
        run_folder(str(signoff / "run"), "bench", "cell", str(signoff / "pdk"))


ASKED = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
OTHER = "Doing analysis at TEMP = 150.000000 and TNOM = 27.000000\n"


@pytest.mark.parametrize("log", [ASKED + OTHER, OTHER + ASKED])
def test_one_analysis_at_another_temperature_fails_in_either_order(log):
    assert other_analysis(log, 25.0) is not None


@pytest.mark.parametrize("log, shown", [("", "no temperature"),
                                        ("Doing analysis at TEMP = hot and TNOM = 27\n", "hot"),
                                        (ASKED + ASKED, None)])
def test_missing_garbled_and_asked_analyses(log, shown):
    assert other_analysis(log, 25.0) == shown


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def fake_ngspice(folder, script):
    """An ngspice on a PATH of its own that runs script."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{script}\n")
    tool.chmod(0o755)
    return str(tool.parent)


def test_log_is_kept_beside_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo threads $OMP_NUM_THREADS"))
    assert ngspice(tmp_path, "deck", "* deck\n.end\n", "cell") == "threads 1\n"
    assert (tmp_path / "deck.log").read_text() == "threads 1\n" and (tmp_path / "deck.sp").is_file()


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo broken; exit 1"))
    with pytest.raises(CommandError, match=r"^cell, 25 C: ngspice exited with 1; see .*deck\.log$"):
        ngspice(tmp_path, "deck", "* deck\n.end\n", "cell, 25 C")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CommandError, match="^cell: ngspice is not on the PATH$"):
        ngspice(tmp_path, "deck", "* deck\n.end\n", "cell")
