# ==============================================================================
# phases.py              overlap and duty cycle of four clock phases
# ==============================================================================

import math
import re
from dataclasses import dataclass

PHASES = ("PH1", "PH2", "PH3", "PH4")
EDGES = ("rise", "fall")
EDGES_PER_KIND = 2
CLOCK = ("clk_rise3", "clk_rise4")

# A measure name may lead with the name of its bench case, as in slow_edge_ph1_rise1
MEASURE = re.compile(r"^\s*((?:\w+_)?(?:clk_rise\d+|ph\d+_(?:rise|fall)\d+))\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"^\s*error:?\s+measure\s+(\w+)\s*(.*)$", re.M | re.I)


class PhaseError(ValueError):
    pass


def measure_name(phase, edge, number):
    return f"{phase.lower()}_{edge}{number}"


def prefixed(case, name):
    """Name of a measure in a bench case, such as slow_edge_ph1_rise1; no case leaves it bare."""
    return f"{case}_{name}" if case else name


def label(cell, case=""):
    """Cell and case as error messages name them."""
    return f"{cell}, case {case}" if case else cell


EXPECTED = CLOCK + tuple(measure_name(phase, edge, number)
                         for phase in PHASES for edge in EDGES for number in range(1, EDGES_PER_KIND + 1))


def expected(cases):
    """Every measure of the bench cases `cases`, each name led by its case."""
    return tuple(prefixed(case, name) for case in cases for name in EXPECTED)


@dataclass(frozen=True)
class Phases:
    """Edges of one period and the figures drawn from them, times in ps."""
    period: float
    rises: dict
    falls: dict
    overlaps: dict
    duties: dict

    @property
    def d(self):
        return self.rises["PH2"] - self.rises["PH1"]

    @property
    def least(self):
        """(pair, overlap) of the adjacent pair that overlaps least."""
        return min(self.overlaps.items(), key=lambda item: item[1])

    @property
    def duty_min(self):
        return min(self.duties.items(), key=lambda item: item[1])

    @property
    def duty_max(self):
        return max(self.duties.items(), key=lambda item: item[1])


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def read_log(cell, text, asked=EXPECTED):
    """({measure: text}, {measure: ngspice's complaint}) from an ngspice log that measures `asked`."""
    found = {}
    for name, value in MEASURE.findall(text):
        if name in found:
            raise PhaseError(f"{cell}: {name} is measured twice")
        found[name] = value
    failed = {name: reason.strip(" :") for name, reason in FAILED.findall(text)}
    extra = sorted(set(found) - set(asked))
    if extra:
        raise PhaseError(f"{cell}: {', '.join(extra)} were not asked for")
    return found, failed


def time(cell, name, value, failed):
    """A measured instant in ps; a missing, garbled or non-finite value is refused."""
    where = f"{cell}, {name}"
    if value is None:
        if name in failed:
            raise PhaseError(f"{where}: no edge in the window (ngspice: {failed[name] or 'failed'})")
        raise PhaseError(f"{where}: not measured")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PhaseError(f"{where}: cannot read the time {value!r}") from None
    if not math.isfinite(number):
        raise PhaseError(f"{where}: the time is {value!r}, not a finite number")
    return number * 1e12


def edges(cell, found, failed=None, case=""):
    """(period, {phase: {edge: [instants]}}) in ps from {measure: text}, of one bench case if named."""
    failed = failed or {}
    where = label(cell, case)
    clock = [prefixed(case, name) for name in CLOCK]
    first, second = (time(where, name, found.get(name), failed) for name in clock)
    period = second - first
    if not period > 0:
        raise PhaseError(f"{where}: CLK rises at {first:.3f} ps and {second:.3f} ps, which gives no period")

    measured = {}
    for phase in PHASES:
        for edge in EDGES:
            names = [prefixed(case, measure_name(phase, edge, number)) for number in range(1, EDGES_PER_KIND + 1)]
            instants = [time(where, name, found.get(name), failed) for name in names]
            if instants != sorted(instants) or len(set(instants)) != len(instants):
                raise PhaseError(f"{where}, {phase}: the {edge} edges {', '.join(names)} are out of order")
            measured.setdefault(phase, {})[edge] = instants
    return period, measured


# ------------------------------------------------------------------------------
# Overlap and duty cycle
# ------------------------------------------------------------------------------

def phases(cell, period, measured):
    """Signed overlaps and duty cycles from the edges of each phase after the window opens.

    Each phase's high time runs from its first rise to the fall after it. The
    overlap of PHk and PHk+1 is that fall less the first rise of PHk+1 not
    before the rise of PHk, with PH4 followed by PH1, so a phase that is
    inverted or out of order reads negative.
    """
    rises, falls, duties, overlaps = {}, {}, {}, {}
    for phase in PHASES:
        edge = measured.get(phase) or {}
        if not edge.get("rise") or not edge.get("fall"):
            raise PhaseError(f"{cell}, {phase}: no edges measured")
        rises[phase] = edge["rise"][0]
        fall = next((instant for instant in edge["fall"] if instant > rises[phase]), None)
        if fall is None:
            raise PhaseError(f"{cell}, {phase}: no fall after its rise at {rises[phase]:.3f} ps in the window")
        falls[phase] = fall
        duties[phase] = 100.0 * (fall - rises[phase]) / period

    for index, phase in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        later = next((instant for instant in measured[following]["rise"] if instant >= rises[phase]), None)
        if later is None:
            raise PhaseError(f"{cell}, {following}: no rise after the rise of {phase} at "
                             f"{rises[phase]:.3f} ps in the window")
        overlaps[(phase, following)] = falls[phase] - later
    return Phases(period, rises, falls, overlaps, duties)


def printed(value, down):
    """Text of a bounded figure at 0.001, rounded towards the side that fails.

    Rounding to nearest could print a figure just past its limit as the limit
    itself. The product is rounded at 1e-6 first, so float noise in a value
    that sits on the grid does not move it a step.
    """
    if not math.isfinite(value):
        raise PhaseError(f"figure {value!r} is not a finite number")
    steps = round(value * 1000, 6)
    steps = math.floor(steps) if down else math.ceil(steps)
    return f"{steps / 1000:.3f}"


# ------------------------------------------------------------------------------
# Bench cases
# ------------------------------------------------------------------------------

def read_cases(cell, text, cases):
    """{case: Phases} of a log in which every measure leads with its case's name."""
    if not cases:
        raise PhaseError(f"{cell}: no bench case is named")
    found, failed = read_log(cell, text, expected(cases))
    return {case: phases(label(cell, case), *edges(cell, found, failed, case)) for case in cases}


def worst_figures(results):
    """NAME = NUMBER lines of the least overlap and the extreme duty cycles over the cases."""
    least, lowest, highest = worst(results)
    return [f"overlap_min_ps = {printed(least[2], down=True)}",
            f"duty_min_pct = {printed(lowest[2], down=True)}",
            f"duty_max_pct = {printed(highest[2], down=False)}"]


def case_figures(case, result):
    """NAME = NUMBER lines of one case's least overlap and extreme duty cycles, each name led by the case."""
    return [f"{case}_overlap_min_ps = {printed(result.least[1], down=True)}",
            f"{case}_duty_min_pct = {printed(result.duty_min[1], down=True)}",
            f"{case}_duty_max_pct = {printed(result.duty_max[1], down=False)}"]


def worst(results):
    """Least overlap, lowest duty and highest duty over {case: Phases}, each as (case, pair or phase, value)."""
    if not results:
        raise PhaseError("no bench case was measured")
    least = min(((case, *result.least) for case, result in results.items()), key=lambda item: item[2])
    lowest = min(((case, *result.duty_min) for case, result in results.items()), key=lambda item: item[2])
    highest = max(((case, *result.duty_max) for case, result in results.items()), key=lambda item: item[2])
    return least, lowest, highest
