# ==============================================================================
# deck.py                ngspice decks of one cell, arc and corner
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from . import conditions
from .arcs import transient_name
from .measure import CHARGES, SETTLING, of_output, output_edges, transient_measures

SEED = 1
START_S = 0.1e-9

# ------------------------------------------------------------------------------
# Window and time step of each point
# ------------------------------------------------------------------------------

STEPS_PER_EDGE = 10
STRONGEST_DRIVE_OHM = 1500
QUIET_EDGE_S = 100e-12
ENERGY_LOAD_PF = 0.1


@dataclass(frozen=True)
class Point:
    slew: float             # ns, 20% to 80%
    load: float             # pF
    ramp: float             # s, 0% to 100%
    settle: float           # s, from the end of one ramp to the start of the next
    step: float             # s, largest time step
    settle_ohm: float

    @property
    def first_edge(self):
        return START_S

    @property
    def second_edge(self):
        return START_S + self.ramp + self.settle

    @property
    def stop(self):
        return self.second_edge + self.ramp + self.settle

    def window(self, number):
        """Length of the energy window after edge 1 or 2, as the deck integrates it."""
        if number == 1:
            return self.second_edge - self.first_edge
        return self.stop - self.step - self.second_edge

    def describe(self):
        return f"slew {self.slew:g} ns, load {self.load:g} pF"


def point(slew, load, spec, fine=1.0, quiet=False):
    """Window of one table point: each edge settles before the next starts.

    The step must resolve the faster of the input ramp and the output edge,
    because a light load after a slow ramp otherwise reads its slew 50% long.
    It shrinks further with the load, because the internal energy is a small
    remainder after the load's C V^2 and read 38% low at 0.3 pF without it.
    A quiet input moves no output, so only its own ramp and the cell's inner
    edges bound the step.
    """
    conditions.check_point(slew, load)
    ramp = slew * 1e-9 / (conditions.SLEW_HIGH - conditions.SLEW_LOW)
    capacitance = load * 1e-12
    settle = spec.settle_ns * 1e-9 + spec.settle_kohm * 1e3 * capacitance
    if quiet:
        edge = min(ramp, QUIET_EDGE_S)
    else:
        edge = min(ramp, spec.fastest_edge_ps * 1e-12 + STRONGEST_DRIVE_OHM * capacitance)
    step = edge / STEPS_PER_EDGE / (1 + load / ENERGY_LOAD_PF) / fine
    return Point(slew, load, ramp, settle, step, spec.settle_kohm * 1e3)


def points(spec, fine=1.0):
    return [point(slew, load, spec, fine) for slew in conditions.SLEWS for load in spec.loads]


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Port names of a subcircuit, in the order of its .subckt line."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ValueError(f"{netlist} holds no subcircuit {name}")
    return found.group(1).split()


def _instance(spec, netlist):
    ports = subckt_ports(netlist, spec.name)
    known = set(spec.inputs) | set(spec.functions) | {"VDD", "VSS"}
    if sorted(ports) != sorted(known):
        raise ValueError(f"{spec.name}: {netlist} has ports {ports}, the cell has {sorted(known)}")
    return f"xdut {' '.join(port.lower() for port in ports)} {spec.name}"


def _header(spec, corner, netlist, title):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".options num_threads=1",
        f"vdd vdd 0 {corner.vdd:g}",
        "vss vss 0 0",
        _instance(spec, netlist),
    ]


def _vector(name, values):
    # ngspice reads nothing from a vector of one element by index, so a lone
    # point is written twice and only the first copy is run.
    values = list(values) * (2 if len(values) == 1 else 1)
    return f"compose {name} values " + " ".join(f"{value:.6g}" for value in values)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _windows(points):
    """Vectors of each point's window and step, read by index k in the loop."""
    return [_vector("ramps", [p.ramp for p in points]),
            _vector("settles", [p.settle for p in points]),
            _vector("seconds", [p.second_edge for p in points]),
            _vector("stops", [p.stop for p in points]),
            _vector("steps", [p.step for p in points])]


def _transient(vdd):
    """One point's window from the vectors, the input pulse and the run."""
    return ["  let ramp = ramps[k]",
            "  let settle = settles[k]",
            "  let t1 = seconds[k]",
            "  let tstop = stops[k]",
            "  let tmax = steps[k]",
            "  let tend = tstop - tmax",
            f"  alter @vin[pulse] = [ 0 {vdd:g} {START_S:g} $&ramp $&ramp $&settle 1 ]",
            "  tran $&tmax $&tstop 0 $&tmax"]


def _charges():
    """Charge from VDD and into the input after each edge."""
    return [f"  meas tran supply_1 integ i(vdd) from={START_S:g} to=$&t1",
            "  meas tran supply_2 integ i(vdd) from=$&t1 to=$&tend",
            f"  meas tran input_1 integ i(vin) from={START_S:g} to=$&t1",
            "  meas tran input_2 integ i(vin) from=$&t1 to=$&tend"]


def arc_deck(spec, arcs, corner, netlist, grid=None):
    """One transient per table point, in which the input rises and then falls.

    The arcs share their input and held state, and each of their outputs
    carries the point's load. An output's first edge follows the rising input,
    so it rises on a positive-unate arc and falls on a negative-unate one.
    """
    vdd = corner.vdd
    low, high, half = (share * vdd for share in (conditions.SLEW_LOW, conditions.SLEW_HIGH, conditions.DELAY_AT))
    grid = grid or points(spec)
    a = arcs[0].pin.lower()
    loaded = [arc.output.lower() for arc in arcs]

    lines = _header(spec, corner, netlist, f"{spec.name} arc {transient_name(arcs)} at {corner.name}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in arcs[0].side]
    lines += [f"vin {a} 0 pulse(0 {vdd:g} 0.1n 0.1n 0.1n 1n 10n)"]
    lines += [f"cload_{x} {x} 0 1f" for x in loaded]
    lines += [f"cidle {output.lower()} 0 1f" for output in spec.functions if output.lower() not in loaded]
    lines += [
        ".control",
        f"set rndseed={SEED}",
        _vector("loads", [p.load * 1e-12 for p in grid]),
        *_windows(grid),
        "let k = 0",
        f"while k < {len(grid)}",
        "  let load = loads[k]",
        *[f"  alter cload_{x} = $&load" for x in loaded],
        *_transient(vdd),
    ]
    for arc in arcs:
        x = arc.output.lower()
        first, second = output_edges(arc)
        delay_1, delay_2, low_1, high_1, low_2, high_2, end_1, end_2, slew_1, slew_2 = of_output(
            ("delay_1", "delay_2", "low_1", "high_1", "low_2", "high_2", "end_1", "end_2", "slew_1", "slew_2"), x)
        lines += [
            f"  meas tran {delay_1} trig v({a}) val={half:g} rise=1 targ v({x}) val={half:g} {first}=1",
            f"  meas tran {delay_2} trig v({a}) val={half:g} fall=1 targ v({x}) val={half:g} {second}=1",
            f"  meas tran {low_1} when v({x})={low:g} {first}=1",
            f"  meas tran {high_1} when v({x})={high:g} {first}=1",
            f"  meas tran {low_2} when v({x})={low:g} {second}=1",
            f"  meas tran {high_2} when v({x})={high:g} {second}=1",
            f"  meas tran {end_1} find v({x}) at=$&t1",
            f"  meas tran {end_2} find v({x}) at=$&tend",
            f"  let {slew_1} = abs({high_1} - {low_1})",
            f"  let {slew_2} = abs({high_2} - {low_2})",
        ]
    lines += [*_charges(), "  echo POINT $&k"]
    lines += [f"  echo VALUE {key} $&{key}" for key in transient_measures(arc.output for arc in arcs)]
    lines += ["  destroy all", "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


QUIET_MEASURES = SETTLING + CHARGES


def quiet_points(spec, pin):
    """(held state, Point) of every state of the other inputs at every table slew, at the least load."""
    others = [other for other in spec.inputs if other != pin]
    return [(state, point(slew, spec.loads[0], spec, quiet=True))
            for state in spec.states(others) for slew in conditions.SLEWS]


def quiet_deck(spec, pin, corner, netlist):
    """Charge and energy of an input that switches in no arc, the others held in each state.

    The outputs must end each window where they started, so the edge moved
    no output.
    """
    vdd = corner.vdd
    grid = quiet_points(spec, pin)
    held = [other for other in spec.inputs if other != pin]
    lines = _header(spec, corner, netlist, f"{spec.name} input {pin} at {corner.name}")
    lines += [f"v{other.lower()} {other.lower()} 0 0" for other in held]
    lines += [f"vin {pin.lower()} 0 pulse(0 {vdd:g} 0.1n 0.1n 0.1n 1n 10n)"]
    lines += [f"cload {output.lower()} 0 {spec.loads[0]:g}p" for output in spec.functions]
    lines += [".control", f"set rndseed={SEED}"]
    lines += [_vector(f"level_{other.lower()}", [state[other] * vdd for state, _ in grid]) for other in held]
    lines += [
        *_windows([p for _, p in grid]),
        "let k = 0",
        f"while k < {len(grid)}",
    ]
    for other in held:
        lines += [f"  let level = level_{other.lower()}[k]", f"  alter v{other.lower()} dc = $&level"]
    output = next(iter(spec.functions)).lower()
    lines += [
        *_transient(vdd),
        f"  meas tran start find v({output}) at={START_S:g}",
        f"  meas tran end_1 find v({output}) at=$&t1",
        f"  meas tran end_2 find v({output}) at=$&tend",
        *_charges(),
        "  echo POINT $&k",
    ]
    lines += [f"  echo VALUE {key} $&{key}" for key in ("start",) + QUIET_MEASURES]
    lines += ["  destroy all", "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(spec, corner, netlist):
    """Supply power at rest in every input state."""
    lines = _header(spec, corner, netlist, f"{spec.name} leakage at {corner.name}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in spec.inputs]
    lines += [".control", f"set rndseed={SEED}"]
    for number, state in enumerate(spec.states()):
        lines += [f"alter v{pin.lower()} dc = {corner.vdd * level:g}" for pin, level in state.items()]
        # Gate leakage comes from the inputs' sources, so they count too.
        drawn = [f"i(vdd) * {corner.vdd:g}"]
        drawn += [f"i(v{pin.lower()}) * {corner.vdd:g}" for pin, level in state.items() if level]
        lines += ["op", f"let leak = -({' + '.join(drawn)})", f"echo POINT {number}",
                  "echo VALUE leak $&leak", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
