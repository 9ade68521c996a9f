# ==============================================================================
# measure.py             ngspice output to Liberty figures
# ==============================================================================

import math
import re

from . import conditions

SETTLED = 0.02              # share of the swing an edge may leave at its window's end
SETTLING = ("end_1", "end_2")
EDGES = ("delay_1", "delay_2", "slew_1", "slew_2")
OUTPUT_MEASURES = SETTLING + EDGES
CHARGES = ("supply_1", "supply_2", "input_1", "input_2")


def of_output(names, output):
    """Names of the measures of one output in a transient, such as 'delay_1_x'."""
    return tuple(f"{name}_{output.lower()}" for name in names)


def transient_measures(outputs):
    """Every measure of a transient that loads `outputs`."""
    return tuple(name for output in outputs for name in of_output(OUTPUT_MEASURES, output)) + CHARGES


def where(cell, arcs, corner):
    """Cell, arc or arcs and corner of a transient, for messages."""
    names = ", ".join(arc.name for arc in arcs)
    return f"cell {cell}, {'arcs' if len(arcs) > 1 else 'arc'} {names}, corner {corner.name}"


class MeasurementError(ValueError):
    pass


def read_values(text, expected, count, where):
    """{point: {name: value}} from POINT and VALUE lines, every value present and finite.

    `where` names the cell, arc and corner; `expected` the names each point
    must carry and `count` the number of points.
    """
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("POINT", "VALUE"):
            continue
        if words[0] == "POINT":
            if len(words) != 2 or not re.fullmatch(r"\d+", words[1]):
                raise MeasurementError(f"{where}: cannot read line {number}: {line.strip()}")
            current = int(words[1])
            if current in found:
                raise MeasurementError(f"{where}: point {current} is reported twice")
            found[current] = {}
            continue
        if current is None or len(words) not in (2, 3):
            raise MeasurementError(f"{where}: cannot read line {number}: {line.strip()}")
        if len(words) == 2:
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{where}, point {current}: {words[1]} reads '{words[2]}'") from None
        found[current][words[1]] = value

    for index in range(count):
        values = found.get(index)
        if values is None:
            raise MeasurementError(f"{where}: point {index} is missing")
        for name in expected:
            if name not in values:
                raise MeasurementError(f"{where}, point {index}: {name} was not measured")
            if not math.isfinite(values[name]):
                raise MeasurementError(f"{where}, point {index}: {name} is {values[name]}")
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise MeasurementError(f"{where}: points {extra} were not asked for")
    return found


def output_edges(arc):
    """Output edges after the rising and the falling input: rise first on a positive-unate arc."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def arc_tables(values, grid, corner, cell, arcs, rest_watts):
    """{arc: tables} of the arcs of one transient: delay, slew, energy and input charge, in ns, pJ and pF.

    Every output of the transient carries the point's load. Energy is taken
    from VDD less the leakage `rest_watts` over each window, and less the
    C V^2 of every load that charges in that window.
    """
    vdd = corner.vdd
    rails = {"rise": vdd, "fall": 0.0}
    edges = {arc: output_edges(arc) for arc in arcs}
    tables = {arc: {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_energy", "fall_energy", "rise_capacitance", "fall_capacitance")}
              for arc in arcs}
    names = {arc: dict(zip(OUTPUT_MEASURES, of_output(OUTPUT_MEASURES, arc.output))) for arc in arcs}
    for index, point in enumerate(grid):
        measured = values[index]
        here = {arc: f"{where(cell, (arc,), corner)}, point {index} ({point.describe()})" for arc in arcs}
        for arc in arcs:
            for number, edge in enumerate(edges[arc], 1):
                settled = _value(measured, names[arc][f"end_{number}"], here[arc])
                if abs(settled - rails[edge]) > SETTLED * vdd:
                    raise MeasurementError(f"{here[arc]}: {arc.output} {edge} ends at {settled:g} V, not settled "
                                           f"within its window of {point.window(number) * 1e9:.3g} ns")
        for arc in arcs:
            for name in EDGES:
                _value(measured, names[arc][name], here[arc])
        shared = f"{where(cell, arcs, corner)}, point {index} ({point.describe()})"
        for name in CHARGES:
            _value(measured, name, shared)

        # Each output edge carries the whole internal energy of the input edge
        # that causes it: drawn from VDD in that window, less leakage and the
        # C V^2 of every load that charges in it. Each pin's rise plus fall is
        # then the internal energy of one input cycle, as signoff's arcs check
        # and the kit's two-output flip-flops count it, so a sum over the pins
        # counts that energy once for each pin.
        energy = []
        for number in (1, 2):
            charged = sum(1 for arc in arcs if edges[arc][number - 1] == "rise")
            energy.append(_drawn(measured, number, vdd, rest_watts, point) - charged * point.load * vdd ** 2)
        capacitance = _input_capacitance(measured, vdd)

        for arc in arcs:
            for number, edge in enumerate(edges[arc], 1):
                slew = measured[names[arc][f"slew_{number}"]]
                if slew <= 0:
                    raise MeasurementError(f"{here[arc]}: {arc.output} {edge} slew {slew:g} s")
                tables[arc][f"cell_{edge}"].append(measured[names[arc][f"delay_{number}"]] * 1e9)
                tables[arc][f"{edge}_transition"].append(slew * 1e9)
                tables[arc][f"{edge}_energy"].append(energy[number - 1])
            for edge, value in zip(("rise", "fall"), capacitance):
                tables[arc][f"{edge}_capacitance"].append(value)
    return {arc: {key: _grid(flat) for key, flat in found.items()} for arc, found in tables.items()}


def _drawn(measured, number, vdd, rest_watts, point):
    """Energy in pJ drawn from VDD in the window after edge 1 or 2, less leakage."""
    return (-measured[f"supply_{number}"] * vdd - rest_watts * point.window(number)) * 1e12


def _input_capacitance(measured, vdd):
    """(rise, fall) charge into the input over the swing, in pF."""
    return -measured["input_1"] / vdd * 1e12, measured["input_2"] / vdd * 1e12


def _value(measured, name, here):
    if name not in measured:
        raise MeasurementError(f"{here}: {name} was not measured")
    if not math.isfinite(measured[name]):
        raise MeasurementError(f"{here}: {name} is {measured[name]}")
    return measured[name]


def _grid(flat):
    size = conditions.TABLE_SIZE
    return [flat[start:start + size] for start in range(0, len(flat), size)]


def quiet_tables(values, grid, corner, rest_watts, where):
    """Capacitance (pF) and energy (pJ) of an input that moves no output, by slew, over the held states.

    Returns {rise_capacitance, fall_capacitance: every value; rise_energy,
    fall_energy: mean over states at each slew of the table}.
    """
    vdd = corner.vdd
    found = {"rise_capacitance": [], "fall_capacitance": []}
    energy = {"rise_energy": {}, "fall_energy": {}}
    for index, (state, point) in enumerate(grid):
        held = ", ".join(f"{pin}={level}" for pin, level in state.items())
        here = f"{where}, point {index} ({point.describe()}, {held})"
        measured = values[index]
        start = _value(measured, "start", here)
        for edge, number in (("rise", 1), ("fall", 2)):
            settled = _value(measured, f"end_{number}", here)
            if abs(settled - start) > SETTLED * vdd:
                raise MeasurementError(f"{here}: the output moved from {start:g} V to {settled:g} V "
                                       f"by the end of the {edge} window")
        for name in CHARGES:
            _value(measured, name, here)
        for edge, number, capacitance in zip(("rise", "fall"), (1, 2), _input_capacitance(measured, vdd)):
            found[f"{edge}_capacitance"].append(capacitance)
            energy[f"{edge}_energy"].setdefault(point.slew, []).append(_drawn(measured, number, vdd, rest_watts, point))
    for key, by_slew in energy.items():
        found[key] = [sum(values) / len(values) for _, values in sorted(by_slew.items())]
    return found


def leakage(values, states, where):
    """Leakage power in pW of each input state."""
    powers = [values[index]["leak"] * 1e12 for index in range(len(states))]
    for index, power in enumerate(powers):
        if power <= 0:
            raise MeasurementError(f"{where}, state {index}: leakage {power:g} pW")
    return powers


def slowest(tables):
    """Element by element greatest of equal-shaped tables: a default arc over its codes."""
    if not tables:
        raise ValueError("no tables to take the slowest of")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise ValueError("tables differ in shape")
    return [[max(table[row][column] for table in tables) for column in range(len(shape_row))]
            for row, shape_row in enumerate(tables[0])]
