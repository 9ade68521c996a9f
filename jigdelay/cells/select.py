# ==============================================================================
# select.py              tap-select programmable delays
# ==============================================================================

from .. import units
from ..draw import primitives
from .assembly import METAL2, METAL2_SPACE, Row, label_point

# ------------------------------------------------------------------------------
# Stage sizes, um
# ------------------------------------------------------------------------------

LINE = {"stack": 1, "wn": 0.93, "wp": 1.24, "l": 0.13, "nf": 1}
SELECT = {"stack": 1, "wn": 0.15, "wp": 0.30, "l": 0.13, "nf": 1}
LEG = {"wn": 0.60, "wp": 1.00, "l": 0.13}
OUTPUT = {"stack": 1, "wn": 0.74, "wp": 1.12, "l": 0.13, "nf": 1}

# Line stage whose output is tap 0, 1, 2 and 3. Every tap is inverted, and the
# output stage inverts it back. The eighth stage drives nothing and loads tap 3
# as the next stage loads every other tap, so the steps stay even.
TAPS = [1, 3, 5, 7]
LINE_STAGES = 8

# ------------------------------------------------------------------------------
# Wiring, nm
# ------------------------------------------------------------------------------

# Seven Metal2 tracks at the Metal2 pitch, inside the reach of a via on a full
# contact strip. Each select bit needs two tracks on the EN side and two on the
# EN_N side, because its two nets reach EN on some legs and EN_N on the others.
PITCH = METAL2 + METAL2_SPACE
LOWEST = 645
TRACKS = {
    "enable_low":   LOWEST,
    "enable":       LOWEST + PITCH,
    "hop":          LOWEST + 2 * PITCH,
    "first_pair":   LOWEST + 3 * PITCH,
    "enable_n":     LOWEST + 4 * PITCH,
    "enable_n_high": LOWEST + 5 * PITCH,
    "second_pair":  LOWEST + 6 * PITCH,
}

# Metal1 that lands a Via1 past the end of a pin reaches this far beyond the via
LANDING = primitives.VIA_LONG


def centre(pin):
    """x of a pin shape's middle, on the 5 nm grid."""
    return (pin.left + pin.right) // 10 * 5


def land(row, pin, y):
    """x of a Via1 at y on a pin, with Metal1 drawn on from the pin's end where the via lies past it."""
    if y + LANDING > pin.top:
        row.wire(pin.left, pin.right, pin.top - primitives.PIN_HALF, y + LANDING)
    if y - LANDING < pin.bottom:
        row.wire(pin.left, pin.right, y - LANDING, pin.bottom + primitives.PIN_HALF)
    return centre(pin)


def tap_wire(row, source, leg):
    """Y of a line stage to A of the leg just right of it, across the input pad band."""
    strip, pin = source.pins["Y"][0], leg.pins["A"][0]
    row.wire(strip.left, pin.right, primitives.PAD_BOTTOM, primitives.PAD_TOP)


def check_taps(taps, stages):
    if len(taps) != 4 or len(set(taps)) != 4:
        raise ValueError(f"taps {taps}: four different line stages are needed")
    if min(taps) < 1 or max(taps) > stages:
        raise ValueError(f"taps {taps}: every tap must be the output of one of stages 1 to {stages}")


def select_buffers(row):
    """Two select inverters, the first with the cell pin: (inverted, buffered)."""
    inverted = row.add("invstk", access=("A",), **units.invstk(**SELECT))
    buffered = row.add("invstk", joined=True, **units.invstk(**SELECT))
    row.chain_input(inverted, buffered)
    return inverted, buffered


def enables(row, buffers, legs):
    """A leg for a select bit of 1 takes the buffered bit on EN, a leg for 0 the inverted one."""
    inverted, buffered = (centre(drawn.pins["Y"][0]) for drawn in buffers)
    points = {track: [] for track in ("enable_low", "enable", "enable_n", "enable_n_high")}
    points["enable"].append(inverted)
    points["enable_n_high"].append(inverted)
    points["enable_low"].append(buffered)
    points["enable_n"].append(buffered)
    for code, drawn in enumerate(legs):
        on_one = code % 2
        low, high = ("enable_low", "enable_n_high") if on_one else ("enable", "enable_n")
        points[low].append(land(row, drawn.pins["EN"][0], TRACKS[low]))
        points[high].append(land(row, drawn.pins["EN_N"][0], TRACKS[high]))
    for track, xs in points.items():
        row.track(TRACKS[track], xs)


def tap_select(cell, layers, name):
    """Delay line with four taps, a two-level jd_tgate tree on S0 then S1, and the output stage."""
    check_taps(TAPS, LINE_STAGES)
    line_stage, output, leg = units.invstk(**LINE), units.invstk(**OUTPUT), units.tgate(**LEG)
    row = Row(cell, layers)

    # S0 buffers, line and first-level legs, each leg after its tap
    low = select_buffers(row)
    line, legs = [], [None] * len(TAPS)
    for position in range(1, LINE_STAGES + 1):
        follows_tap = position - 1 in TAPS
        after_line = position > 1 and not follows_tap
        line.append(row.add("invstk", access=("A",) if position == 1 else (), joined=after_line, **line_stage))
        if position in TAPS:
            legs[TAPS.index(position)] = row.add("tgate", **leg)

    # S1 buffers, second-level legs and output stage. The pair tracks pass over
    # the S1 pad at its own grid row, so the pad reaches down to a row below.
    high = select_buffers(row)
    pad = high[0].pins["A"][0]
    below = primitives.PAD_GRID_Y - primitives.PITCH_Y
    high[0].pins["A"].append(row.wire(pad.left, pad.right, below - LANDING, pad.bottom + primitives.PIN_HALF))
    upper = [row.add("tgate", **leg) for _ in range(2)]
    last = row.add("invstk", access=("Y",), **output)

    # taps onto their legs
    for position, drawn in zip(TAPS, legs):
        tap_wire(row, line[position - 1], drawn)

    # line stages joined in the pad band, or over a leg on Metal2 from the
    # leg's A, which keeps the hop clear of the via on the cell's input pad
    hop = TRACKS["hop"]
    for position, (source, target) in enumerate(zip(line, line[1:]), start=1):
        if position in TAPS:
            tap = legs[TAPS.index(position)].pins["A"][0]
            row.track(hop, [centre(tap), land(row, target.pins["A"][0], hop)])
        else:
            row.chain_input(source, target)

    # first-level pairs to the second level
    for pair, track in enumerate(("first_pair", "second_pair")):
        points = [centre(drawn.pins["Y"][0]) for drawn in legs[2 * pair:2 * pair + 2]]
        row.track(TRACKS[track], points + [centre(upper[pair].pins["A"][0])])

    # second level to the output stage
    row.track(hop, [centre(drawn.pins["Y"][0]) for drawn in upper] + [land(row, last.pins["A"][0], hop)])

    # enables of both levels
    enables(row, low, legs)
    enables(row, high, upper)

    ports = {"A": (line[0].pins["A"], "INPUT"), "S0": (low[0].pins["A"], "INPUT"),
             "S1": (high[0].pins["A"], "INPUT"), "X": (last.pins["Y"], "OUTPUT")}
    return row.finish(name, {port: (shapes, label_point(shapes), direction)
                             for port, (shapes, direction) in ports.items()})


CELLS = {"jd_pdly2b_1": tap_select}
