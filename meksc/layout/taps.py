# ------------------------------------------------------------------------------
# meksc.layout.taps
# Tap devices that the kit's PCell drawings place.
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ..primitives.params import GuardRingParams, MimArrayParams, ReservoirParams, SwitchParams


@dataclass(frozen=True)
class Tap:
    """One tap as the kit's LVS deck extracts it, in um."""

    kind:      str       # ptap or ntap
    tie:       str       # port on its diffusion
    area:      float     # um2
    perimeter: float     # um

    def size(self):
        """Width and length of the rectangle of this area and perimeter."""
        half = self.perimeter / 4
        root = half * half - self.area
        if root < -1e-9:
            raise ValueError(f"{self.kind}: no rectangle has {self.area} um2 inside {self.perimeter} um")
        root = math.sqrt(max(0.0, root))
        return half + root, half - root


def strip(kind, tie, width, length):
    return Tap(kind, tie, width * length, 2 * (width + length))


def annulus(kind, tie, outer, width):
    """A closed ring of the given width inside the box outer."""
    across, up = outer[2] - outer[0], outer[3] - outer[1]
    inside = (across - 2 * width, up - 2 * width)
    return Tap(kind, tie, across * up - inside[0] * inside[1], 2 * (across + up) + 2 * sum(inside))


def taps(params, kit):
    """The taps that a cell's drawing places, or none where the kit's taps
    are wires in its schematics."""
    if kit.drawing != "pcell":
        return []
    if isinstance(params, SwitchParams):
        from .pcell_switch import plan
        return [strip(*found) for found in plan(params, kit).taps]
    if isinstance(params, GuardRingParams):
        return taps(params.group, kit) + ring_taps(params, kit)
    if isinstance(params, ReservoirParams):
        from .pcell_reservoir import plan
        layout = plan(params, kit)
        rule = kit.rules
        found = [annulus("ptap", "VSS", layout.outer, rule["tap_width"])]
        return found + [strip("ptap", "VSS", box[2] - box[0], box[3] - box[1]) for box in layout.strips]
    if isinstance(params, MimArrayParams):
        return []
    raise TypeError(f"no tap plan for {type(params).__name__}")


def ring_taps(params, kit):
    """The p+ ring and the n-well ring of a guard ring, without its group's taps."""
    if kit.drawing != "pcell":
        return []
    from .pcell_guard_ring import rings
    p_outer, tap_outer, width = rings(params, kit)
    return [annulus("ptap", "VSS", p_outer, width), annulus("ntap", "VDD", tap_outer, width)]
