# ==============================================================================
# test_delay_corners.py  the corner delay bench against a second deck
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "delay_corners.sh"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


def wrapper(folder):
    """sg13g2_dlygate4sd1_1 of the kit's netlist behind ports A X VDD VSS."""
    path = folder / "kit_gate.sp"
    path.write_text(f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
                    ".subckt kit_gate A X VDD VSS\nx1 X A VDD VSS sg13g2_dlygate4sd1_1\n.ends\n")
    return path


def bench(*args):
    return subprocess.run([str(BENCH), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def second_deck(folder, netlist):
    """A plain deck with a pulse source and .meas: (rise, fall) in ps."""
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    (folder / "second.sp").write_text(f"""* second simulation of kit_gate
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.options num_threads=1
vsupply vdd 0 1.2
vground vss 0 0
vstep a 0 pulse(0 1.2 2n 166.67p 166.67p 2.8333p 6n)
xgate a x vdd vss kit_gate
cx x 0 6f
.tran 1p 7n
.meas tran up trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.meas tran down trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.end
""")
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"^(up|down)\s*=\s*([-+.\deE]+)", done.stdout, re.M))
    return float(found["up"]) * 1e12, float(found["down"]) * 1e12


def test_bench_agrees_with_a_second_deck(tmp_path):
    netlist = wrapper(tmp_path)
    done = bench(netlist, "kit_gate", "tt:1.20:25")
    assert done.returncode == 0, done.stderr
    row = done.stdout.splitlines()[1].split()
    rise, fall = float(row[3]), float(row[4])
    other_rise, other_fall = second_deck(tmp_path, netlist)
    assert rise == pytest.approx(other_rise, rel=0.02)
    assert fall == pytest.approx(other_fall, rel=0.02)
    # the two edges of this gate differ by more than the tolerance, so a swap would show
    assert abs(other_rise - other_fall) > 0.05 * other_rise


def test_slow_corner_is_slower(tmp_path):
    done = bench(wrapper(tmp_path), "kit_gate", "ff:1.32:-40", "ss:1.08:125")
    assert done.returncode == 0, done.stderr
    fast, slow = (float(line.split()[3]) for line in done.stdout.splitlines()[1:3])
    assert fast < slow


def test_missing_netlist_fails(tmp_path):
    done = bench(tmp_path / "absent.sp", "kit_gate")
    assert done.returncode != 0


def test_unknown_cell_fails(tmp_path):
    done = bench(wrapper(tmp_path), "jd_nokit_1", "tt:1.20:25")
    assert done.returncode != 0
    assert "no delay measured for jd_nokit_1" in done.stderr


def test_garbled_corner_fails(tmp_path):
    done = bench(wrapper(tmp_path), "kit_gate", "tt:1.20")
    assert done.returncode != 0
