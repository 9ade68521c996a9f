#!/usr/bin/env python3
# ==============================================================================
# spread.py              A-to-X delay spread over temperature
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jigdelay.command import CommandError, corner_inputs, ngspice, other_analysis, run_folder, supply  # noqa: E402
from jigdelay.sweep import EDGES, SPREAD_TEMPERATURES, SpreadError, printed, spread  # noqa: E402

PINS = ("A", "X", "VDD", "VSS")
RAMP_NS = 0.1 / 0.6
LOAD_FF = 6
FIRST_EDGE_NS = 1.0
HOLD_NS = 5.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

USAGE = """\
Under signoff, as command = "python3 benches/spread.py CELL", the decks include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR at $SIGNOFF_VDD.
Elsewhere, give --netlist, and the decks load the kit's models at --process
and --vdd in a new folder under build/spread (or --dir).

The input edge is a ramp of 0.1 ns from 20% to 80%, the load 6 fF and delays
are taken at 50%. Figures are printed as NAME = NUMBER, delays in ps and
spreads in percent. Each edge's spread keeps its sign, and spread_pct is the
magnitude of the worse edge.
"""


def fail(message):
    print(f"spread: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    """Port names on the .subckt line of cell, joined with its continuation lines."""
    lines = Path(netlist).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    return None


def port_order(netlist, cell, given):
    """The pins A, X, VDD and VSS in the order of the subcircuit's ports."""
    ports = subckt_ports(netlist, cell)
    if ports is None:
        raise SpreadError(f"{cell}: no .subckt {cell} in {netlist}")
    named = [port.upper() for port in ports]
    if given is None:
        if sorted(named) != sorted(PINS):
            raise SpreadError(f"{cell}: the ports {' '.join(ports)} are not {' '.join(PINS)}; "
                              "give their order with --ports")
        return named
    order = [pin.upper() for pin in given.replace(",", " ").split()]
    if sorted(order) != sorted(PINS):
        raise SpreadError(f"{cell}: --ports '{given}' must name each of {' '.join(PINS)} once")
    if len(order) != len(ports):
        raise SpreadError(f"{cell}: --ports '{given}' has {len(order)} pins, the subcircuit {len(ports)} ports")
    if sorted(named) == sorted(PINS) and named != order:
        raise SpreadError(f"{cell}: --ports '{given}' disagrees with the subcircuit's ports {' '.join(ports)}")
    return order


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def own_header(folder, process, vdd):
    path = folder / "header.spice"
    path.write_text(f"* {process} {vdd:g} V\n.lib cornerMOSlv.lib mos_{process}\n")
    return path


def deck(cell, header, netlist, order, vdd, temperature):
    """Deck at one temperature; the .temp after the header overrides the corner's own."""
    nodes = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}
    ramp = f"{RAMP_NS:.6f}n"
    rise_at = FIRST_EDGE_NS
    fall_at = FIRST_EDGE_NS + HOLD_NS
    end = FIRST_EDGE_NS + 2 * HOLD_NS
    half = vdd / 2
    return f"""* spread of {cell} at {temperature} C
.include {header}
.include {netlist}
.temp {temperature}
.options num_threads=1

vsupply vdd 0 {vdd}
vground vss 0 0
vstep a 0 pwl(0 0 {rise_at}n 0 {{{rise_at}n + {ramp}}} {vdd} {fall_at}n {vdd} {{{fall_at}n + {ramp}}} 0)
xdut {' '.join(nodes[pin] for pin in order)} {cell}
cload x 0 {LOAD_FF}f

.control
tran 1p {end}n
meas tran rise trig v(a) val={half} rise=1 targ v(x) val={half} rise=1
meas tran fall trig v(a) val={half} fall=1 targ v(x) val={half} fall=1
meas tran before_rise find v(x) at={rise_at - 0.1}n
meas tran before_fall find v(x) at={fall_at - 0.1}n
meas tran settled find v(x) at={end}n
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

MEASURED = re.compile(r"^\s*(rise|fall|before_rise|before_fall|settled)\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"measure\s+(rise|fall|before_rise|before_fall|settled)\b")
EDGE_OF = {"rise": "rise", "before_rise": "rise", "before_fall": "rise", "fall": "fall", "settled": "fall"}


def level(cell, edge, temperature, text, wanted, vdd):
    """Refuse an output that is not at the wanted rail before the next input edge."""
    where = f"{cell}, {edge} edge, {temperature} C"
    try:
        volts = float(text)
    except (TypeError, ValueError):
        raise SpreadError(f"{where}: output level {text!r} not measured") from None
    if not abs(volts - wanted) <= 0.1 * vdd:
        raise SpreadError(f"{where}: output at {volts:.3f} V, not {wanted:g} V, before the next input edge")


def read_log(cell, temperature, log, vdd):
    """{edge: delay text} from an ngspice log, which must show the deck's own temperature."""
    where = f"{cell}, {temperature} C"
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    for error in errors:
        measure = FAILED.search(error)
        if measure:
            edge = EDGE_OF[measure.group(1)]
            raise SpreadError(f"{cell}, {edge} edge, {temperature} C: ngspice says {error}")
    if errors:
        raise SpreadError(f"{where}: ngspice says {errors[0]}")

    shown = other_analysis(log, temperature)
    if shown is not None:
        raise SpreadError(f"{where}: the log shows analysis at {shown}")

    found = dict(MEASURED.findall(log))
    level(cell, "rise", temperature, found.get("before_rise"), 0.0, vdd)
    level(cell, "rise", temperature, found.get("before_fall"), vdd, vdd)
    level(cell, "fall", temperature, found.get("settled"), 0.0, vdd)
    return {edge: found.get(edge) for edge in EDGES}


def run(cell, folder, text, vdd, temperature):
    """{edge: delay text} of one deck, run in folder with one thread."""
    name = f"spread_{temperature}".replace("-", "m")
    try:
        log = ngspice(folder, name, text, f"{cell}, {temperature} C")
    except CommandError as error:
        raise SpreadError(str(error)) from None
    try:
        return read_log(cell, temperature, log, vdd)
    except SpreadError as error:
        raise SpreadError(f"{error}; see {folder / name}.log") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Delay spread of one cell from -40 C to 125 C.",
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell", help="subcircuit of the cell")
    parser.add_argument("--netlist", help="netlist that holds the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--ports", help="pins A, X, VDD and VSS in the subcircuit's port order, "
                                        "such as 'X A VDD VSS' (default: the names on its .subckt line)")
    parser.add_argument("--process", choices=PROCESSES, help="model corner without signoff (default: tt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD, else 1.20)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else a new folder under build/spread)")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        header, netlist, pdk_root = corner_inputs(options.cell, options.netlist,
                                                  "--process" if options.process else "")
        vdd = supply(options.cell, options.vdd)
        folder = run_folder(options.dir, "spread", options.cell, pdk_root)
    except CommandError as error:
        fail(str(error))
    if not header:
        header = own_header(folder, options.process or "tt", vdd)

    delays = {edge: {} for edge in EDGES}
    try:
        order = port_order(netlist, options.cell, options.ports)
        for temperature in SPREAD_TEMPERATURES:
            text = deck(options.cell, Path(header).resolve(), Path(netlist).resolve(), order, vdd, temperature)
            for edge, value in run(options.cell, folder, text, vdd, temperature).items():
                delays[edge][temperature] = value
        result = spread(options.cell, delays)
    except SpreadError as error:
        fail(str(error))

    for edge in EDGES:
        for temperature in SPREAD_TEMPERATURES:
            label = str(temperature).replace("-", "m")
            print(f"{edge}_{label}_ps = {float(delays[edge][temperature]) * 1e12:.2f}")
    for edge in EDGES:
        print(f"spread_{edge}_pct = {printed(result.edges[edge])}")
    print(f"spread_pct = {printed(result.pct)}")
    print(f"worse edge {result.worse}, decks and logs in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
