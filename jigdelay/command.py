# ==============================================================================
# command.py             inputs and run folder of a command-form bench
# ==============================================================================

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
ANALYSIS = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


class CommandError(ValueError):
    pass


def corner_inputs(cell, netlist, own_corner):
    """(header or None, netlist, PDK_ROOT) of a bench that signoff runs or that runs from the command line.

    own_corner names the command-line options that set the corner, such as
    '--process', when any was given, and is empty otherwise.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise CommandError(f"{cell}: no netlist {netlist or ''} (give --netlist)")
    if header and own_corner:
        raise CommandError(f"{cell}: $SIGNOFF_HEADER sets the corner, so {own_corner} cannot be given")
    if header and not Path(header).is_file():
        raise CommandError(f"{cell}: no header {header}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CommandError("PDK_ROOT is not set")
    return header, netlist, pdk_root


def supply(cell, given):
    """Supply in V: the option, else $SIGNOFF_VDD, else 1.20; one that cannot be simulated is refused."""
    vdd = given if given is not None else float(os.environ.get("SIGNOFF_VDD") or 1.20)
    if not vdd > 0:
        raise CommandError(f"{cell}: a supply of {vdd} V cannot be simulated")
    return vdd


def run_folder(given, bench, cell, pdk_root):
    """The option's folder, else $SIGNOFF_DIR, else a new one under build/BENCH, with the kit's .spiceinit."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (ROOT / "build" / bench).mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{cell}.", dir=ROOT / "build" / bench))
    try:
        shutil.copy(Path(pdk_root) / SPICEINIT, folder)
    except OSError as error:
        raise CommandError(f"cannot copy the kit's .spiceinit: {error}") from None
    return folder


def other_analysis(log, temperature):
    """What an ngspice log shows of its analysis temperatures, or None when every one is temperature."""
    analyses = ANALYSIS.findall(log)
    try:
        shown = [float(seen) for seen in analyses]
    except ValueError:
        shown = None
    if not shown or any(seen != temperature for seen in shown):
        return ", ".join(analyses) or "no temperature"
    return None


def ngspice(folder, name, text, where):
    """Log of the deck NAME.sp, run in folder with one thread and kept beside it as NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise CommandError(f"{where}: ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise CommandError(f"{where}: ngspice exited with {done.returncode}; see {folder / name}.log")
    return log
