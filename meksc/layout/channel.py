# ------------------------------------------------------------------------------
# meksc.layout.channel
# One-layer-each-way channel of metal3 tracks and metal2 pins.
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .device import COLUMN, SLOT
from .drawing import snap

TRACK       = 0.4       # um, metal3 track height
WIDE        = 1.2       # um, track height of the power nets
SPACE       = 0.3       # um, metal3 space between lanes
END         = 0.25      # um, track past its outermost pin
CLEAR       = 2 * SLOT  # least x gap between two nets on one lane
SHIELD      = "VSS"     # net of the shield tracks
QUIET_FIRST = "VSS"     # supply lane below the quiet lanes
QUIET_LAST  = "VDD"     # supply lane above them


@dataclass
class Track:
    net:     str
    left:    float
    right:   float
    bottom:  float
    height:  float
    ties:    list = field(default_factory=list)

    @property
    def middle(self):
        return snap(self.bottom + self.height / 2)


@dataclass
class Channel:
    tracks:   dict
    shields:  list
    height:   float


def _fit(lanes, left, right, net, height, family):
    for lane in lanes:
        if lane["height"] == height and lane["family"] == family and all(
                left - end >= CLEAR - 1e-6 or start - right >= CLEAR - 1e-6 for start, end, _ in lane["nets"]):
            lane["nets"].append((left, right, net))
            return
    lanes.append({"height": height, "family": family, "nets": [(left, right, net)]})


def assign(pins, wide=(), quiet=(), alone=()):
    """Lanes by first fit, shortest nets first; returns the channel with
    track bottoms relative to its own bottom.

    Every pin has a slot of its own, so a pin column never meets another
    and no lane order is forced. Switching nets take the lanes next to the
    device strip. Above the VSS lane follow the quiet families (nets that
    hold still together) and then the alone nets (delay-stage nodes), end
    to end on shared lanes. A VSS shield lane goes between two of these
    lanes wherever nets of two families, or two alone nets, run side by
    side. The VDD lane closes the quiet stack, and the other wide lanes
    follow.
    """
    slots = {}
    for pin in pins:
        key = round(pin.x / SLOT)
        if key in slots and slots[key] != pin.net:
            raise ValueError(f"channel: pins of {slots[key]} and {pin.net} share the slot at x = {pin.x:.3f} um")
        slots[key] = pin.net

    spans = {}
    for pin in pins:
        left, right = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(left, pin.x), max(right, pin.x))

    families = {}
    for index, family in enumerate(quiet):
        for net in family:
            if net in families:
                raise ValueError(f"channel: net {net} is in two quiet families")
            families[net] = index
    for net in alone:
        if net in families:
            raise ValueError(f"channel: net {net} is both quiet and alone")
        families[net] = "alone"
    if any(net in spans for net in families) and not {QUIET_FIRST, QUIET_LAST} <= set(spans):
        raise ValueError(f"channel: quiet nets need both {QUIET_FIRST} and {QUIET_LAST} tracks")

    def order(net):
        left, right = spans[net]
        return (right - left, left, net)

    # Quiet nets share lanes end to end, the families first. A shield goes
    # between two lanes wherever nets of other families, or two alone
    # nets, would run side by side.
    switching, quiet_lanes, supplies = [], [], []
    for net in sorted(spans, key=lambda net: (families.get(net) == "alone",) + order(net)):
        left, right = spans[net]
        if net in wide:
            _fit(supplies, left, right, net, WIDE, net if net in (QUIET_FIRST, QUIET_LAST) else "wide")
        elif net in families:
            _fit(quiet_lanes, left, right, net, TRACK, "quiet")
        else:
            _fit(switching, left, right, net, TRACK, None)

    first = [lane for lane in supplies if lane["family"] == QUIET_FIRST]
    last = [lane for lane in supplies if lane["family"] == QUIET_LAST]
    others = [lane for lane in supplies if lane["family"] == "wide"]

    def conflicts(below, above):
        found = []
        for low, high, one in below["nets"]:
            for start, end, other in above["nets"]:
                near = low - end < CLEAR and start - high < CLEAR
                apart = families[one] != families[other] or families[one] == "alone"
                if near and apart:
                    found.append((max(low, start), min(high, end)))
        return found

    stack = switching + first
    for index, lane in enumerate(quiet_lanes):
        if index > 0:
            found = conflicts(quiet_lanes[index - 1], lane)
            if found:
                left = min(low for low, _ in found) - CLEAR
                right = max(high for _, high in found) + CLEAR
                stack.append({"height": TRACK, "family": "shield", "nets": [], "span": (left, right)})
        stack.append(lane)
    stack += last + others

    tracks, shields = {}, []
    bottom = SPACE
    for lane in stack:
        if lane["family"] == "shield":
            left, right = lane["span"]
            shields.append(Track(SHIELD, snap(left - END), snap(right + END), snap(bottom), lane["height"]))
        for left, right, net in lane["nets"]:
            tracks[net] = Track(net, snap(left - END), snap(right + END), snap(bottom), lane["height"])
        bottom += lane["height"] + SPACE

    # Each shield meets the VSS lane through a column on a slot that no pin takes
    used = set(slots)
    for shield in shields:
        for key in range(round(shield.left / SLOT) + 1, round(shield.right / SLOT)):
            if key not in used and key - 1 not in used and key + 1 not in used:
                used.add(key)
                shield.ties.append(snap(key * SLOT))
                break
        else:
            raise ValueError(f"channel: no free slot to tie the shield at y = {shield.bottom:.3f} um")
        if SHIELD in tracks:
            ground = tracks[SHIELD]
            tracks[SHIELD] = Track(SHIELD, min(ground.left, snap(shield.ties[0] - END)),
                                   max(ground.right, snap(shield.ties[0] + END)), ground.bottom, ground.height)
    return Channel(tracks, shields, snap(bottom))


def draw_channel(drawing, channel, pins, base):
    """Tracks on metal3 from y = base, each pin's metal2 column to its track, via2 at the crossing."""
    placed = {}
    for net, track in channel.tracks.items():
        placed[net] = Track(net, track.left, track.right, snap(base + track.bottom), track.height)
        drawing.box("metal3", track.left, placed[net].bottom, track.right, placed[net].bottom + track.height)

    half = COLUMN / 2
    for pin in pins:
        track = placed[pin.net]
        vias = _via_rows(track)
        low, high = vias[0] - 0.19, vias[-1] + 0.19
        drawing.box("metal2", pin.x - half, min(pin.y - 0.19, low), pin.x + half, max(pin.y + 0.19, high))
        for y in vias:
            drawing.box("via2", pin.x - 0.1, y - 0.1, pin.x + 0.1, y + 0.1)

    for shield in channel.shields:
        bottom = snap(base + shield.bottom)
        drawing.box("metal3", shield.left, bottom, shield.right, bottom + shield.height)
        ground = placed[SHIELD]
        for x in shield.ties:
            middle = snap(bottom + shield.height / 2)
            rows = _via_rows(ground)
            drawing.box("metal2", x - half, min(middle, rows[0]) - 0.19, x + half, max(middle, rows[-1]) + 0.19)
            for y in [middle] + rows:
                drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return placed


def _via_rows(track):
    count = max(1, int((track.height - 0.13 - 0.2) / 0.4 + 1e-6) + 1)
    first = track.middle - (count - 1) * 0.2
    return [snap(first + 0.4 * index) for index in range(count)]
