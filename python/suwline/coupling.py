"""Closed-form inductance of spirals and routes"""

import math
from dataclasses import dataclass
from itertools import combinations

from suwline.inductance import Bar

# Vacuum permeability over 2 pi, henry per um
MU0_OVER_2PI_UM = 2e-13

# Clearance between the traces of neighbouring spirals in the line's floorplan, um
CLEARANCE_UM = 30.0


def self_inductance(bar):
    """Grover's self inductance of a straight bar of rectangular section in henry, as Greenhouse takes it:
    (mu0 / 2 pi) l (ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l)."""
    length = bar.length_um
    section = bar.width_um + bar.layer.thickness_um
    return MU0_OVER_2PI_UM * length * (math.log(2 * length / section) + 0.50049 + section / (3 * length))


def aligned_filaments(length, distance):
    """Grover's mutual inductance in henry of two aligned parallel filaments of one length at a distance, um."""
    length = abs(length)
    if length == 0:
        return 0.0
    ratio = length / distance
    return MU0_OVER_2PI_UM * (length * math.log(ratio + math.sqrt(1 + ratio * ratio)) - math.hypot(length, distance) + distance)


def collinear_filaments(length):
    """The same for collinear filaments, with the distance-free part only, whose ln d terms cancel in a sum."""
    length = abs(length)
    if length == 0:
        return 0.0
    return MU0_OVER_2PI_UM * (length * math.log(2 * length) - length)


def side_by_side(distance, width):
    """Greenhouse's geometric mean distance of two equal bars side by side, from their centre distance and width."""
    square = (width / distance) ** 2
    terms = (12, 60, 168, 360, 660)
    return distance * math.exp(-sum(square ** (power + 1) / divisor for power, divisor in enumerate(terms)))


def mutual_inductance(first, second):
    """Signed mutual inductance of two bars in henry, + when their currents run the same way, 0 across.

    Parallel bars with spans [a1, a2] and [b1, b2] along their axis take Greenhouse's sum of aligned
    filaments, (M(b2 - a1) + M(b1 - a2) - M(b2 - a2) - M(b1 - a1)) / 2.
    """
    if first.axis != second.axis:
        return 0.0
    along, side = first.axis, 1 - first.axis
    a1, a2 = sorted((first.start[along], first.end[along]))
    b1, b2 = sorted((second.start[along], second.end[along]))
    sign = 1.0 if first.direction == second.direction else -1.0
    distance = math.hypot(second.start[side] - first.start[side], second.z_centre_um - first.z_centre_um)

    # Correct equal bars on one layer, clear of each other, for their width
    if first.layer == second.layer and first.width_um == second.width_um and distance >= first.width_um:
        distance = side_by_side(distance, first.width_um)

    lengths = (b2 - a1, b1 - a2, b2 - a2, b1 - a1)
    if distance < 1e-9:
        terms = [collinear_filaments(length) for length in lengths]
    else:
        terms = [aligned_filaments(length, distance) for length in lengths]
    return sign * (terms[0] + terms[1] - terms[2] - terms[3]) / 2


def chain_inductance(bars):
    """Greenhouse's sum of a chain of bars in henry: every bar's self inductance and twice every pair's mutual."""
    return sum(self_inductance(bar) for bar in bars) + 2 * sum(mutual_inductance(a, b) for a, b in combinations(bars, 2))


def bars_mutual(bars_a, bars_b):
    """Mutual inductance in henry of two chains of bars, each carrying its current from its first bar to its last."""
    return sum(mutual_inductance(a, b) for a in bars_a for b in bars_b)


# Route bars

def clip_outside(bar, boxes):
    """The pieces of a bar that lie outside every box (left, bottom, right, top in um), in the bar's direction."""
    along, side = bar.axis, 1 - bar.axis
    low, high = sorted((bar.start[along], bar.end[along]))
    pieces = [(low, high)]
    for box in boxes:
        box_low, box_high = (box[0], box[2]) if along == 0 else (box[1], box[3])
        across_low, across_high = (box[1], box[3]) if along == 0 else (box[0], box[2])
        if not across_low < bar.start[side] < across_high:
            continue
        pieces = [piece for start, end in pieces
                  for piece in ((start, min(end, box_low)), (max(start, box_high), end)) if piece[1] - piece[0] > 1e-9]
    forward = bar.direction[along] > 0
    pieces = sorted(pieces, reverse=not forward)
    clipped = []
    for start, end in pieces:
        first, last = (start, end) if forward else (end, start)
        if along == 0:
            clipped.append(Bar((first, bar.start[1]), (last, bar.start[1]), bar.width_um, bar.layer))
        else:
            clipped.append(Bar((bar.start[0], first), (bar.start[0], last), bar.width_um, bar.layer))
    return clipped


def route_bars(points, width_um, layer, boxes=()):
    """The bars along a route's centre line, with the parts inside the spirals' markers left out."""
    bars = []
    for start, end in zip(points, points[1:]):
        bars.extend(clip_outside(Bar(start, end, width_um, layer), boxes))
    return bars


# Coupled pairs

@dataclass
class Element:
    """A spiral or a route of a cell: its bars in the direction of its current and its extent (left, bottom,
    right, top in um)."""

    name: str
    bars: list
    box: tuple


def box_distance(first, second):
    """The least distance between two boxes in um, 0 where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def pitch_um(outer_sides):
    """The floorplan's pitch: the largest spiral's outer side plus the clearance between spirals."""
    if not outer_sides:
        raise ValueError("a cell without spirals has no pitch")
    return max(outer_sides) + CLEARANCE_UM


def coupled_pairs(elements, pitch):
    """(first, second, mutual inductance in henry) of every pair of elements within two pitches of each other."""
    pairs = []
    for first, second in combinations(elements, 2):
        if box_distance(first.box, second.box) <= 2 * pitch:
            pairs.append((first, second, bars_mutual(first.bars, second.bars)))
    return pairs
