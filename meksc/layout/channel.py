# ------------------------------------------------------------------------------
# meksc.layout.channel
# One-layer-each-way channel of met3 tracks and met2 pins.
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .device import COLUMN, SLOT
from .drawing import snap

TRACK       = 0.4       # um, met3 track height
WIDE        = 1.2       # um, track height of the power nets
SPACE       = 0.3       # um, met3 space between lanes
END         = 0.25      # um, track past its outermost pin
CLEAR       = 2 * SLOT  # least x gap between two nets on one lane


@dataclass
class Track:
    net:     str
    left:    float
    right:   float
    bottom:  float
    height:  float

    @property
    def middle(self):
        return snap(self.bottom + self.height / 2)


def assign(pins, wide=()):
    """Lanes by first fit, shortest nets first; returns tracks with bottoms
    relative to the channel's bottom, and the channel height.

    Every pin has a slot of its own, so a pin column never meets another and
    no lane order is forced. Short nets take the lanes next to the device
    strip, which keeps the pin columns of local nets short, and the wide
    supply lanes go on top.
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

    def order(net):
        left, right = spans[net]
        return (net in wide, right - left, left, net)

    lanes = []
    for net in sorted(spans, key=order):
        left, right = spans[net]
        height = WIDE if net in wide else TRACK
        for lane in lanes:
            if lane["height"] == height and all(left - end >= CLEAR - 1e-6 or start - right >= CLEAR - 1e-6
                                                for start, end, _ in lane["nets"]):
                break
        else:
            lane = {"height": height, "nets": []}
            lanes.append(lane)
        lane["nets"].append((left, right, net))

    tracks = {}
    bottom = SPACE
    for lane in lanes:
        for left, right, net in lane["nets"]:
            tracks[net] = Track(net, snap(left - END), snap(right + END), snap(bottom), lane["height"])
        bottom += lane["height"] + SPACE
    return tracks, snap(bottom)


def draw_channel(drawing, tracks, pins, base):
    """Tracks on met3 from y = base, each pin's met2 column to its track, via2 at the crossing."""
    placed = {}
    for net, track in tracks.items():
        placed[net] = Track(net, track.left, track.right, snap(base + track.bottom), track.height)
        drawing.box("met3", track.left, placed[net].bottom, track.right, placed[net].bottom + track.height)

    half = COLUMN / 2
    for pin in pins:
        track = placed[pin.net]
        vias = _via_rows(track)
        low, high = vias[0] - 0.19, vias[-1] + 0.19
        drawing.box("met2", pin.x - half, min(pin.y - 0.19, low), pin.x + half, max(pin.y + 0.19, high))
        for y in vias:
            drawing.box("via2", pin.x - 0.1, y - 0.1, pin.x + 0.1, y + 0.1)
    return placed


def _via_rows(track):
    count = max(1, int((track.height - 0.13 - 0.2) / 0.4 + 1e-6) + 1)
    first = track.middle - (count - 1) * 0.2
    return [snap(first + 0.4 * index) for index in range(count)]
