"""Placement strings of drawn MOS and resistor arrays, their diffusion joints and device centroids."""

from dataclasses import dataclass
import string

BREAK = "|"
TOLERANCE = 1e-9


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One device of the net map; a unit of it has ``fingers`` fingers in a row."""
    drain: str
    gate: str
    source: str
    body: str
    fingers: int = 1
    dummy: bool = False

    def __post_init__(self):
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(self, terminal)
            if not isinstance(net, str) or not net:
                raise PlacementError(f"the {terminal} net must be a non-empty string, not {net!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise PlacementError(f"a unit needs a whole number of at least one finger, not {self.fingers!r}")
        if self.dummy and not self.drain == self.gate == self.source:
            raise PlacementError(
                f"a dummy must have gate, source and drain on one net, not gate {self.gate}, "
                f"source {self.source} and drain {self.drain}")


@dataclass(frozen=True)
class Resistor:
    """One resistor of the net map, ``units`` like segments in series from end a to end b."""
    a: str
    b: str
    body: str
    units: int = 1
    dummy: bool = False

    def __post_init__(self):
        for terminal in ("a", "b", "body"):
            net = getattr(self, terminal)
            if not isinstance(net, str) or not net:
                raise PlacementError(f"end {terminal} must be a non-empty string, not {net!r}")
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise PlacementError(f"a resistor needs a whole number of at least one segment, not {self.units!r}")
        if self.dummy and self.a != self.b:
            raise PlacementError(f"a dummy resistor must have both ends on one net, not {self.a} and {self.b}")
        if not self.dummy and self.a == self.b:
            raise PlacementError(f"a resistor with both ends on {self.a} must be marked as a dummy")


@dataclass(frozen=True)
class Segment:
    """One resistor segment: its device letter, row, slot, place in the series chain and end nets."""
    letter: str
    row: int
    slot: int
    order: int
    a_on_top: bool
    top_net: str
    bottom_net: str
    body: str
    dummy: bool

    @property
    def x(self):
        """Centre of the segment, in pitches."""
        return self.slot + 0.5


@dataclass(frozen=True)
class Finger:
    """One gate finger: its device letter, gate net, row, slot and the nets on either side."""
    letter: str
    row: int
    slot: int
    gate: str
    source_left: bool
    left_net: str
    right_net: str
    body: str
    dummy: bool

    @property
    def x(self):
        """Centre of the finger, in pitches."""
        return self.slot + 0.5

    @property
    def left_terminal(self):
        return "source" if self.source_left else "drain"

    @property
    def right_terminal(self):
        return "drain" if self.source_left else "source"


@dataclass(frozen=True)
class Region:
    """A diffusion region at the slot boundary x, with the net of each finger that meets it."""
    row: int
    x: int
    letters: tuple
    nets: tuple

    @property
    def shared(self):
        return len(self.nets) == 2

    @property
    def net(self):
        """The region's net, or None where the two fingers bring different nets."""
        return self.nets[0] if len(set(self.nets)) == 1 else None


@dataclass(frozen=True)
class Row:
    """Fingers and diffusion regions, or resistor segments, of one row, in order from the left."""
    index: int
    slots: int
    fingers: tuple
    regions: tuple
    segments: tuple = ()


@dataclass(frozen=True)
class Joint:
    """Diffusion shared by two neighbouring fingers, left and right of the boundary x."""
    row: int
    x: int
    left: Finger
    right: Finger

    @property
    def left_net(self):
        return self.left.right_net

    @property
    def right_net(self):
        return self.right.left_net

    @property
    def nets_differ(self):
        return self.left_net != self.right_net

    @property
    def bodies_differ(self):
        return self.left.body != self.right.body


def _net_map(devices):
    if not isinstance(devices, dict) or not devices:
        raise PlacementError("the net map must be a non-empty dict from letter to Device")
    for letter, device in devices.items():
        if not (isinstance(letter, str) and len(letter) == 1 and letter in string.ascii_uppercase):
            raise PlacementError(f"net map key {letter!r} is not one upper-case letter")
        if not isinstance(device, (Device, Resistor)):
            raise PlacementError(f"net map entry {letter} is a {type(device).__name__}, not a Device or Resistor")
    return devices


def _row(index, text, devices):
    if not isinstance(text, str):
        raise PlacementError(f"row {index} is a {type(text).__name__}, not a string")
    if not text:
        raise PlacementError(f"row {index} is empty")
    for column, char in enumerate(text):
        if char != BREAK and char not in string.ascii_letters:
            raise PlacementError(f"row {index} ({text!r}) has {char!r} at column {column}, "
                                 f"which is neither a letter nor '{BREAK}'")
        if char != BREAK and char.upper() not in devices:
            raise PlacementError(f"row {index} ({text!r}) has {char!r}, but the net map has no {char.upper()}")
    if set(text) == {BREAK}:
        raise PlacementError(f"row {index} ({text!r}) holds only breaks")
    if text[0] == BREAK or text[-1] == BREAK:
        raise PlacementError(f"row {index} ({text!r}) starts or ends with a break")
    if BREAK * 2 in text:
        raise PlacementError(f"row {index} ({text!r}) has two breaks side by side")
    kinds = {type(devices[char.upper()]) for char in text if char != BREAK}
    if len(kinds) > 1:
        raise PlacementError(f"row {index} ({text!r}) mixes MOS devices and resistors")
    if kinds == {Resistor}:
        if BREAK in text:
            raise PlacementError(f"row {index} ({text!r}) is a resistor row, which takes no break")
        return Row(index, len(text), (), ())

    # fingers alternate inside a unit, starting from the letter's case
    fingers = []
    slot = 0
    after_break = []
    for char in text:
        if char == BREAK:
            after_break.append(len(fingers))
            slot += 1
            continue
        device = devices[char.upper()]
        source_left = char.isupper()
        for _ in range(device.fingers):
            left, right = (device.source, device.drain) if source_left else (device.drain, device.source)
            fingers.append(Finger(char.upper(), index, slot, device.gate, source_left,
                                  left, right, device.body, device.dummy))
            source_left = not source_left
            slot += 1

    regions = []
    for position, finger in enumerate(fingers):
        if position == 0 or position in after_break:
            regions.append(Region(index, finger.slot, (finger.letter,), (finger.left_net,)))
        if position == len(fingers) - 1 or position + 1 in after_break:
            regions.append(Region(index, finger.slot + 1, (finger.letter,), (finger.right_net,)))
        else:
            following = fingers[position + 1]
            regions.append(Region(index, finger.slot + 1, (finger.letter, following.letter),
                                  (finger.right_net, following.left_net)))
    return Row(index, slot, tuple(fingers), tuple(regions))


def parse(rows, devices):
    """Rows of fingers and diffusion regions from placement strings (row 0 first) and a net map."""
    if isinstance(rows, str):
        raise PlacementError("the placement must be a list of row strings, not one string")
    rows = list(rows)
    if not rows:
        raise PlacementError("the placement has no rows")
    devices = _net_map(devices)
    parsed = [_row(index, text, devices) for index, text in enumerate(rows)]
    resistor_rows = [index for index, text in enumerate(rows) if isinstance(devices[text[0].upper()], Resistor)]
    if resistor_rows and len(resistor_rows) != len(parsed):
        raise PlacementError("the placement mixes rows of MOS devices and rows of resistors")
    if resistor_rows:
        parsed = _segments(parsed, rows, devices)
    lengths = {row.slots for row in parsed}
    if len(lengths) > 1:
        spans = ", ".join(f"row {row.index} {row.slots}" for row in parsed)
        raise PlacementError(f"rows of unequal length, in slots: {spans}")
    return parsed


def _node(letter, device, order):
    """Net between segment order - 1 and segment order of a resistor's chain."""
    if device.dummy:
        return device.a
    if order == 0:
        return device.a
    if order == device.units:
        return device.b
    return f"{letter}.{order}"


def _segments(parsed, rows, devices):
    """Resistor rows with their segments, numbered along each device in string order."""
    placed = {}
    result = []
    for row, text in zip(parsed, rows):
        segments = []
        for slot, char in enumerate(text):
            letter = char.upper()
            device = devices[letter]
            order = placed.get(letter, 0)
            placed[letter] = order + 1
            a_side, b_side = _node(letter, device, order), _node(letter, device, order + 1)
            top, bottom = (a_side, b_side) if char.isupper() else (b_side, a_side)
            segments.append(Segment(letter, row.index, slot, order, char.isupper(), top, bottom,
                                    device.body, device.dummy))
        result.append(Row(row.index, row.slots, (), (), tuple(segments)))
    return result


def segment_counts(parsed):
    """Segments placed of every resistor that is not a dummy, keyed by letter."""
    counts = {}
    for row in parsed:
        for segment in row.segments:
            if not segment.dummy:
                counts[segment.letter] = counts.get(segment.letter, 0) + 1
    return counts


def joints(parsed):
    """Every diffusion joint of two neighbouring fingers, inside a unit or between units."""
    found = []
    for row in parsed:
        fingers = {finger.slot: finger for finger in row.fingers}
        for region in row.regions:
            if region.shared:
                found.append(Joint(row.index, region.x, fingers[region.x - 1], fingers[region.x]))
    return found


def centroids(parsed):
    """Centroid (x, y) in pitches of every device that is not a dummy, keyed by letter."""
    positions = {}
    for row in parsed:
        for unit in (*row.fingers, *row.segments):
            if not unit.dummy:
                positions.setdefault(unit.letter, []).append((unit.x, row.index))
    return {letter: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for letter, points in sorted(positions.items())}


def check(rows, devices, matched=(("A", "B"),)):
    """Problems of a placement as plain strings; an empty list means it is accepted."""
    parsed = parse(rows, devices)
    groups = [tuple(group) for group in matched]
    for group in groups:
        if len(group) < 2:
            raise PlacementError(f"a matched group needs at least two devices, not {group!r}")
        for letter in group:
            if letter not in devices:
                raise PlacementError(f"matched device {letter!r} is not in the net map")
            if devices[letter].dummy:
                raise PlacementError(f"matched device {letter} is a dummy and has no centroid")

    problems = []
    for joint in joints(parsed):
        left, right = joint.left, joint.right
        where = f"row {joint.row}, x {joint.x}"
        if joint.nets_differ:
            problems.append(f"{where}: {left.right_terminal} of {left.letter} ({joint.left_net}) meets "
                            f"{right.left_terminal} of {right.letter} ({joint.right_net})")
        if joint.bodies_differ:
            problems.append(f"{where}: body of {left.letter} ({left.body}) meets "
                            f"body of {right.letter} ({right.body})")

    counts = segment_counts(parsed)
    if any(row.segments for row in parsed):
        for letter, device in sorted(devices.items()):
            count = counts.get(letter, 0)
            if isinstance(device, Resistor) and not device.dummy and count != device.units:
                problems.append(f"resistor {letter} has {count} segments placed for {device.units} units")
    chains = {}
    for row in parsed:
        for left, right in zip(row.segments, row.segments[1:]):
            if left.body != right.body:
                problems.append(f"row {row.index}, x {right.slot}: body of {left.letter} ({left.body}) meets "
                                f"body of {right.letter} ({right.body})")
        for segment in row.segments:
            if not segment.dummy:
                chains.setdefault(segment.letter, []).append(segment)
    for letter, chain in sorted(chains.items()):
        for before, after in zip(chain, chain[1:]):
            if before.a_on_top == after.a_on_top:
                problems.append(f"resistor {letter}: segments {before.order + 1} and {after.order + 1} face the "
                                f"same way, so the join between them crosses the row")

    centres = centroids(parsed)
    for group in groups:
        missing = [letter for letter in group if letter not in centres]
        if missing:
            problems.append(f"matched device {', '.join(missing)} is not placed")
            continue
        first = centres[group[0]]
        for letter in group[1:]:
            other = centres[letter]
            if abs(other[0] - first[0]) > TOLERANCE or abs(other[1] - first[1]) > TOLERANCE:
                problems.append(f"centroids of {group[0]} ({first[0]:.6g}, {first[1]:.6g}) and "
                                f"{letter} ({other[0]:.6g}, {other[1]:.6g}) do not coincide")
    return problems


def mirror_problems(rows, devices, swap):
    """Problems of two rows meant as mirror images about the line between them.

    At every slot the second row must hold a finger of the same orientation whose device has the
    first's gate, and whose drain, source and body are the first's with each net in swap (a dict
    from net to net, read both ways) exchanged.
    """
    parsed = parse(rows, devices)
    if len(parsed) != 2:
        raise PlacementError(f"a mirror takes two rows, not {len(parsed)}")
    pairs = dict(swap)
    pairs.update({net: other for other, net in swap.items()})

    def mirrored(net):
        return pairs.get(net, net)

    first, second = ({finger.slot: finger for finger in row.fingers} for row in parsed)
    found = {}
    for slot in sorted(first.keys() | second.keys()):
        upper, lower = first.get(slot), second.get(slot)
        if upper is None or lower is None:
            found.setdefault(f"only row {0 if lower is None else 1} holds a finger", slot)
            continue
        if upper.source_left != lower.source_left:
            found.setdefault(f"{upper.letter} and {lower.letter} face opposite ways", slot)
        top, bottom = devices[upper.letter], devices[lower.letter]
        if top.gate != bottom.gate:
            found.setdefault(f"gate {top.gate} of {upper.letter} faces gate {bottom.gate} of {lower.letter}", slot)
        for terminal in ("drain", "source", "body"):
            expected = mirrored(getattr(top, terminal))
            if getattr(bottom, terminal) != expected:
                found.setdefault(f"{terminal} of {lower.letter} is {getattr(bottom, terminal)}, "
                                 f"the mirror of {upper.letter}'s is {expected}", slot)
    # each problem once, at the first slot where it shows
    return [f"slot {slot}: {text}" for text, slot in found.items()]
