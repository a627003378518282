# ---------------------------------------------------------------------------
# canvas.py  row-cell drawing on the template, with PDKMaster
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db
from c4m.pdk.ihpsg13g2 import pdkmaster as pdk
from pdkmaster.io.klayout.export import export2db
from pdkmaster.technology import geometry as geo

from . import kit, registry
from .template import Template

PRIMS = pdk.tech.primitives
DEVICE = {"nmos": PRIMS["sg13g2_hv_nmos"], "pmos": PRIMS["sg13g2_hv_pmos"]}
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
THIN_DEVICE = {"nmos": PRIMS["sg13g2_lv_nmos"], "pmos": PRIMS["sg13g2_lv_pmos"]}
THIN_MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TEXT_DATATYPE = 25
BOUNDARY = (189, 0)


def snap(value: float) -> float:
    return round(round(value / 0.005) * 0.005, 3)


@dataclass
class Rect:
    left: float
    bottom: float
    right: float
    top: float

    def __post_init__(self):
        self.left, self.bottom, self.right, self.top = (snap(v) for v in (self.left, self.bottom, self.right, self.top))
        if self.left >= self.right or self.bottom >= self.top:
            raise ValueError(f"empty rectangle {self}")

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def space(self, other: "Rect") -> float:
        """Least of the two axis gaps, 0 where the rectangles overlap or touch."""
        dx = max(other.left - self.right, self.left - other.right, 0.0)
        dy = max(other.bottom - self.top, self.bottom - other.top, 0.0)
        return max(dx, dy)

    def grown(self, margin: float) -> "Rect":
        return Rect(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def holds(self, other: "Rect") -> bool:
        return (self.left <= other.left + 1e-9 and self.bottom <= other.bottom + 1e-9
                and other.right <= self.right + 1e-9 and other.top <= self.top + 1e-9)


@dataclass
class Device:
    """A drawn transistor: its Metal1 landing for each terminal, and the
    diffusion of its source and drain."""
    kind: str
    gate: Rect
    source: Rect
    drain: Rect
    length: float
    width: float
    source_diffusion: Rect | None = None
    drain_diffusion: Rect | None = None
    model: str = ""
    activ: Rect | None = None
    channel: Rect | None = None


@dataclass
class DrawnDiode:
    """A drawn diode: the Metal1 over its contacts, and its diffusion."""
    model: str
    landing: Rect
    diffusion: Rect


@dataclass
class Pin:
    name: str
    layer: str
    rect: Rect
    use: str = "SIGNAL"
    direction: str = "INOUT"


@dataclass
class Drawing:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)   # (layer, Rect)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    diodes: list = field(default_factory=list)


class Canvas:
    """One row cell in N orientation, origin at its lower left corner."""

    def __init__(self, template: Template, name: str, sites: int | None = None):
        self.t = template
        self.name = name
        self.sites = sites if sites is not None else registry.entry(name).sites
        self.width = snap(self.sites * template.site)
        self.height = template.height
        self.layout = pdk.layoutfab.new_layout()
        self.drawing = Drawing(name, self.width, self.height)
        self.r = kit.rule
        self.oxides = []

    # Primitives

    def rect(self, layer: str, left, bottom, right, top) -> Rect:
        box = Rect(left, bottom, right, top)
        if box.left < 0 or box.bottom < 0 or box.right > self.width + 1e-9 or box.top > self.height + 1e-9:
            raise ValueError(f"{self.name}: {layer} {box} lies outside the cell")
        self.layout.add_shape(layer=PRIMS[layer], net=None, shape=geo.Rect(
            left=box.left, bottom=box.bottom, right=box.right, top=box.top))
        self.drawing.shapes.append((layer, box))
        return box

    def contact(self, x, y) -> Rect:
        half = self.r("Cnt.a") / 2
        return self.rect("Cont", x - half, y - half, x + half, y + half)

    def contact_column(self, x, low, high) -> tuple:
        """Contacts centred in [low, high] along y, Activ enclosure taken from the span."""
        size, space, inset = self.r("Cnt.a"), self.r("Cnt.b"), self.r("Cnt.c")
        room = high - low - 2 * inset
        count = int((room + space) / (size + space) + 1e-6)
        if count < 1:
            raise ValueError(f"{self.name}: no contact fits between {low} and {high}")
        span = count * size + (count - 1) * space
        start = low + (high - low - span) / 2 + size / 2
        ys = [snap(start + n * (size + space)) for n in range(count)]
        for y in ys:
            self.contact(x, y)
        return ys[0] - size / 2, ys[-1] + size / 2

    def metal1(self, left, bottom, right, top) -> Rect:
        return self.rect("Metal1", left, bottom, right, top)

    def vertical(self, x, low, high, width=None) -> Rect:
        half = (width or self.t["pins.metal1_width"]) / 2
        return self.metal1(x - half, low, x + half, high)

    def horizontal(self, y, left, right, width=None) -> Rect:
        half = (width or self.t["pins.metal1_width"]) / 2
        return self.metal1(left, y - half, right, y + half)

    # Template parts

    def rails(self):
        vss = self.metal1(0, 0, self.width, self.t["rails.vss_width"])
        vdd = self.metal1(0, self.height - self.t["rails.vdd_width"], self.width, self.height)
        self.drawing.pins.append(Pin("VDD", "Metal1", vdd, "POWER"))
        self.drawing.pins.append(Pin("VSS", "Metal1", vss, "GROUND"))

    def nwell(self, left: float = 0.0, right: float | None = None):
        """The VDD NWell band, over the whole width or from left to right."""
        right = self.width if right is None else right
        self.rect("NWell", left, self.t["wells.nwell_edge"], right, self.t["wells.nwell_top"])

    def strip(self, side: str):
        """The VDD band at one side edge of an island cell, with its own ntap1 tie under the VDD rail."""
        t, ring = self.t, self.t["ring.width"]
        width = t["islands.strip_width"]
        left = 0.0 if side == "left" else self.width - width
        self.nwell(left, left + width)
        bar_left = left + (width - ring) / 2
        self.rect("Activ", bar_left, t["ring.ntap_low"], bar_left + ring, t["ring.ntap_high"] + ring)
        self.contact(bar_left + ring / 2, t["ring.ntap_high"] + ring / 2)

    def rings(self, solid: bool = False, dense: bool = False, n_span: tuple | None = None):
        """Both guard rings, or solid ties where the cell is too narrow for a ring.

        n_span limits the VDD ntap1 ring to the part of the cell that holds
        the VDD NWell band (left, right).
        """
        t, ring = self.t, self.t["ring.width"]
        hole = self.r("Act.b") + 2 * self.r("Act.a")
        p_inset, n_inset = t["ring.ptap_side_inset"], t["ring.ntap_side_inset"]
        n_left, n_right = n_span if n_span else (0.0, self.width)
        if self.width - 2 * p_inset < ring or n_right - n_left - 2 * n_inset < ring:
            return False
        p_box = (p_inset, t["ring.ptap_low"], self.width - p_inset, t["ring.ptap_high"] + ring)
        n_top = t["ring.ntap_high"] + ring
        n_box = (n_left + n_inset, t["ring.ntap_low"], n_right - n_inset, n_top)
        self.far_bars = getattr(self, "far_bars", []) + [("ptap", p_box, p_box[3] - ring / 2, p_box[1] + ring / 2),
                                                         ("ntap", n_box, n_box[1] + ring / 2, n_box[3] - ring / 2)]
        p_solid = solid or p_box[2] - p_box[0] < 2 * ring + hole
        n_solid = solid or n_box[2] - n_box[0] < 2 * ring + hole
        self._ring(p_box, p_solid)
        self._ring(n_box, n_solid)

        # pSD over the ptap1 ring
        enclosure = self.r("pSD.c1")
        left, right = p_inset - enclosure, self.width - p_inset + enclosure
        low, high = t["implants.psd_low"], t["implants.psd_high"]
        if p_solid:
            self.rect("pSD", left, low[0], right, high[1])
        else:
            self.rect("pSD", left, low[0], right, low[1])
            self.rect("pSD", left, high[0], right, high[1])
            self.rect("pSD", left, low[1], p_inset + ring + enclosure, high[0])
            self.rect("pSD", self.width - p_inset - ring - enclosure, low[1], right, high[0])

        # ties to the rails
        pitch = t["ring.contact_pitch"]
        xs = [snap(k * pitch) for k in range(1, round(self.width / pitch))]
        inset = self.r("Cnt.c") + self.r("Cnt.a") / 2
        for x in xs:
            if p_box[0] + inset <= x <= p_box[2] - inset:
                if dense and p_solid:
                    low_y, high_y = self.contact_column(x, p_box[1], p_box[3])
                    self.vertical(x, 0, high_y + self.r("M1.c1"), self.r("Cnt.a"))
                else:
                    self.contact(x, p_box[1] + ring / 2)
            if n_box[0] + inset <= x <= n_box[2] - inset:
                if dense and n_solid:
                    low_y, high_y = self.contact_column(x, n_box[1], n_box[3])
                    self.vertical(x, low_y - self.r("M1.c1"), self.height, self.r("Cnt.a"))
                else:
                    self.contact(x, n_box[3] - ring / 2)
        return True

    def relieve(self):
        """Contacts under small Metal1 pads on the far bar of each ring, where
        the bar runs further than LU.d allows from the contacts at the rail,
        placed clear of the cell's own Metal1."""
        reach = self.t["ring.max_contact_reach"]
        pitch = self.t["ring.contact_pitch"]
        ring = self.t["ring.width"]
        edge = self.r("Cnt.c") + self.r("Cnt.a") / 2
        half = max(self.r("Cnt.a") / 2 + self.r("M1.c1"), (self.r("M1.d") ** 0.5) / 2)
        half = snap(half + 0.0024)
        space = self.r("M1.e")
        for kind, box, far, near in getattr(self, "far_bars", []):
            left, right = box[0] + ring / 2, box[2] - ring / 2
            allowed = reach - abs(far - near)
            if (right - left) / 2 <= allowed:
                continue
            placed = []
            for k in range(1, round(self.width / pitch)):
                x = snap(k * pitch)
                if not box[0] + edge <= x <= box[2] - edge:
                    continue
                metal = [r for layer, r in self.drawing.shapes if layer == "Metal1"]
                pad = Rect(x - half, far - half, x + half, far + half)
                if any(pad.left < m.right + space and m.left < pad.right + space and
                       pad.bottom < m.top + space and m.bottom < pad.top + space for m in metal):
                    continue
                self.contact(x, far)
                self.metal1(pad.left, pad.bottom, pad.right, pad.top)
                placed.append(x)
            budget = {left: allowed, right: allowed} | {x: reach for x in placed}
            stops = sorted(budget)
            for a, b in zip(stops, stops[1:]):
                if b - a > budget[a] + budget[b] + 1e-9:
                    raise ValueError(f"{self.name}: the {kind} ring's far bar runs {b - a:.2f} um between "
                                     f"ties at {a:g} and {b:g} um, further than LU.d allows")

    def _ring(self, box, solid):
        left, bottom, right, top = box
        ring = self.t["ring.width"]
        if solid:
            self.rect("Activ", left, bottom, right, top)
            return
        self.rect("Activ", left, bottom, right, bottom + ring)
        self.rect("Activ", left, top - ring, right, top)
        self.rect("Activ", left, bottom + ring, left + ring, top - ring)
        self.rect("Activ", right - ring, bottom + ring, right, top - ring)

    def oxide_box(self, kind: str, span: tuple | None = None):
        t = self.t
        left, right = span if span else (0.0, self.width)
        inset = t[f"ring.{'ptap' if kind == 'nmos' else 'ntap'}_side_inset"] + t["ring.width"] + self.r("TGO.b")
        low, high = t[f"regions.{kind}_oxide"]
        return Rect(left + inset, low, right - inset, high)

    def regions(self, kinds=("nmos", "pmos"), pmos_span: tuple | None = None, thin: tuple | None = None):
        """Oxide of each device region and the PMOS pSD band.

        thin (left, right) keeps that stretch of the NMOS region free of
        ThickGateOx for lv devices; the oxide on either side of it must still
        be TGO.f wide.
        """
        for kind in kinds:
            box = self.oxide_box(kind, pmos_span if kind == "pmos" else None)
            pieces = [(box.left, box.right)]
            if kind == "nmos" and thin is not None:
                left, right = thin
                if not box.left <= left < right <= box.right or right - left < self.r("TGO.e"):
                    raise ValueError(f"{self.name}: thin stretch {thin} does not lie inside the NMOS oxide "
                                     f"{box.left:g} to {box.right:g} um, at least TGO.e wide")
                pieces = [(box.left, left), (right, box.right)]
            for left, right in pieces:
                if right - left < self.r("TGO.f") - 1e-9:
                    if right - left > 1e-9:
                        raise ValueError(f"{self.name}: ThickGateOx from {left:g} to {right:g} um is "
                                         f"narrower than TGO.f")
                    continue
                self.oxide(left, box.bottom, right, box.top)
        if "pmos" in kinds:
            left, right = pmos_span if pmos_span else (0.0, self.width)
            inset = self.t["ring.ntap_side_inset"] + self.t["ring.width"] + self.r("pSD.d1")
            low, high = self.t["implants.psd_pmos"]
            self.rect("pSD", left + inset, low, right - inset, high)

    def oxide(self, left, bottom, right, top) -> Rect:
        """ThickGateOx, kept TGO.b from the diffusion and TGO.d from the gates of lv devices."""
        box = Rect(left, bottom, right, top)
        for device in self.drawing.devices:
            if device.model in THIN_MODEL.values():
                self._clear_of_oxide(device, box)
        self.oxides.append(box)
        return self.rect("ThickGateOx", left, bottom, right, top)

    def _clear_of_oxide(self, device, box):
        for shape, rule in ((device.activ, "TGO.b"), (device.channel, "TGO.d")):
            if shape.space(box) < self.r(rule) - 1e-9:
                raise ValueError(f"{self.name}: {device.model} at x = {device.gate.centre[0]:g} um lies "
                                 f"{shape.space(box):.3f} um from ThickGateOx {box}, closer than {rule}")

    def frame(self):
        """Rails, VDD band, both rings and both device regions over the whole width."""
        self.rails()
        self.nwell()
        self.rings()
        self.regions()

    def island(self, left: float, right: float, thin: bool = False) -> Rect:
        """A supply island: NWell, its own ntap1 ring with contacts on the upper
        bar under a Metal1 strip, oxide and pSD. Returns the Metal1 strip; the
        cell ties it to the island's supply. A thin island (VDDL) holds lv
        devices and no oxide."""
        t, ring = self.t, self.t["ring.width"]
        if thin and not t["islands.lv_outside_oxide"]:
            raise ValueError(f"{self.name}: the template keeps lv island devices inside ThickGateOx")
        low, high = t["islands.nwell"]
        self.rect("NWell", left, low, right, high)
        inset = t["ring.ntap_side_inset"]
        box = (left + inset, t["islands.ntap_low"], right - inset, t["islands.ntap_high"] + ring)
        self._ring(box, solid=False)
        bar = box[3] - ring / 2
        self.far_bars = getattr(self, "far_bars", []) + [("island", box, box[1] + ring / 2, bar)]
        pitch = t["ring.contact_pitch"]
        edge = self.r("Cnt.c") + self.r("Cnt.a") / 2
        xs = [snap(k * pitch) for k in range(1, round(self.width / pitch)) if box[0] + edge <= k * pitch <= box[2] - edge]
        for x in xs:
            self.contact(x, bar)
        strip = self.horizontal(bar, xs[0] - self.r("Cnt.a") / 2 - self.r("M1.c1"),
                                xs[-1] + self.r("Cnt.a") / 2 + self.r("M1.c1"))
        if not thin:
            oxide_inset = inset + ring + self.r("TGO.b")
            o_low, o_high = t["islands.oxide"]
            self.oxide(left + oxide_inset, o_low, right - oxide_inset, o_high)
        p_low, p_high = t["islands.psd"]
        psd_inset = inset + ring + self.r("pSD.d1")
        self.rect("pSD", left + psd_inset, p_low, right - psd_inset, p_high)
        return strip

    # Devices

    def transistor(self, kind: str, x: float, length: float, width: float, source: str = "left",
                   oxide: tuple | None = None, thin: bool = False, pad: str | None = None,
                   tap: float = 0.0) -> Device:
        """A one-finger device with its gate centred at x, hv unless thin.

        The finger sits on the outer edge of the span oxide (low, high), by
        default its region's: the NMOS next to VSS, the PMOS next to VDD. The
        poly landing lies on the side that pad names, by default between the
        finger and the middle of the cell, tap along the gate from its centre.
        A finger narrower than a contact gets contact pads of Activ on both
        sides, Gat.d clear of the gate.
        """
        r, t = self.r, self.t
        if pad not in (None, "up", "down"):
            raise ValueError(f"{self.name}: gate pad side {pad!r} is neither up nor down")
        low, high = oxide if oxide else t[f"regions.{kind}_oxide"]
        contact_height = r("Cnt.a") + 2 * r("Cnt.c")
        flare = snap(max(0.0, (contact_height - width) / 2))
        margin = max(r("TGO.c"), r("TGO.a") + flare) if flare else r("TGO.c")
        if kind == "nmos":
            bottom = low + margin
            top = bottom + width
            if top > high - margin + 1e-9:
                raise ValueError(f"{self.name}: NMOS width {width} exceeds the region")
        else:
            top = high - margin
            bottom = top - width
            if bottom < low + margin - 1e-9:
                raise ValueError(f"{self.name}: PMOS width {width} exceeds the region")
        gap = max(r("Cnt.f"), r("Gat.d") + r("Cnt.c")) if flare else r("Cnt.f")
        sd = gap + r("Cnt.a") + r("Cnt.c")
        centre_y = snap((bottom + top) / 2)
        primitive = THIN_DEVICE[kind] if thin else DEVICE[kind]
        self.layout.add_primitive(primitive, x=x, y=centre_y, l=length, w=width, sd_width=sd)
        channel = Rect(x - length / 2, bottom, x + length / 2, top)
        self.drawing.shapes.append(("GatPoly", Rect(x - length / 2, bottom - r("Gat.c"), x + length / 2, top + r("Gat.c"))))

        # source and drain
        offset = length / 2 + gap + r("Cnt.a") / 2
        landings, diffusions = {}, {}
        for side, sign in (("left", -1), ("right", 1)):
            sx = snap(x + sign * offset)
            inner, outer = x + sign * length / 2, x + sign * (length / 2 + sd)
            if flare:
                near = x + sign * (length / 2 + r("Gat.d"))
                diffusion = self.rect("Activ", min(near, outer), bottom - flare, max(near, outer), top + flare)
                first, last = self.contact_column(sx, diffusion.bottom, diffusion.top)
            else:
                diffusion = Rect(min(inner, outer), bottom, max(inner, outer), top)
                first, last = self.contact_column(sx, bottom, top)
            diffusions[side] = diffusion
            landings[side] = self.vertical(sx, first - r("M1.c1"), last + r("M1.c1"), r("Cnt.a"))
        drain_side = "right" if source == "left" else "left"
        activ = Rect(diffusions["left"].left, min(d.bottom for d in diffusions.values()),
                     diffusions["right"].right, max(d.top for d in diffusions.values()))

        # gate landing, pushed out where a short gate leaves it too close to the source and drain landings
        up = (kind == "nmos") if pad is None else pad == "up"
        half = r("Cnt.a") / 2
        reach = r("Cnt.e") + r("Cnt.a") + r("Cnt.d")
        across = offset - 2 * half
        if across < r("M1.b"):
            ends = [landing.top if up else landing.bottom for landing in landings.values()]
            edge = max(ends) if up else min(ends)
            rise = (r("M1.b") ** 2 - across ** 2) ** 0.5
            face = (top + r("Cnt.e") - r("M1.c1")) if up else (bottom - r("Cnt.e") + r("M1.c1"))
            short = rise - abs(face - edge)
            if short > 0:
                reach = snap(reach + short + 0.0049)
        pad_low, pad_high = (top, top + reach) if up else (bottom - reach, bottom)
        head = max(length, r("Cnt.a") + 2 * r("Cnt.d"))
        if abs(tap) > head / 2 - r("Cnt.d") - half + 1e-9:
            raise ValueError(f"{self.name}: gate contact {tap:g} um from the centre leaves a {length:g} um gate")
        if head > length:
            # the wider head keeps Gat.d from the source and drain
            neck_low, neck_high = (top, top + r("Gat.d")) if up else (bottom - r("Gat.d"), bottom)
            self.rect("GatPoly", x - length / 2, neck_low, x + length / 2, neck_high)
            self.rect("GatPoly", x - head / 2, top + r("Gat.d") if up else pad_low,
                      x + head / 2, pad_high if up else bottom - r("Gat.d"))
        else:
            self.rect("GatPoly", x - length / 2, pad_low, x + length / 2, pad_high)
        cy = pad_high - r("Cnt.d") - half if up else pad_low + r("Cnt.d") + half
        self.contact(x + tap, cy)
        gate = self.metal1(x + tap - half, cy - half - r("M1.c1"), x + tap + half, cy + half + r("M1.c1"))
        model = (THIN_MODEL if thin else MODEL)[kind]
        device = Device(kind, gate, landings[source], landings[drain_side], length, width,
                        diffusions[source], diffusions[drain_side], model, activ, channel)

        # oxide
        if thin:
            for box in self.oxides:
                self._clear_of_oxide(device, box)
        elif not any(box.holds(activ.grown(r("TGO.a"))) and box.holds(channel.grown(r("TGO.c")))
                     for box in self.oxides):
            raise ValueError(f"{self.name}: {model} at x = {x:g} um lies in no ThickGateOx by TGO.a and TGO.c")
        self.drawing.devices.append(device)
        return device

    def diode(self, left, bottom, right, top, contact_low=None) -> DrawnDiode:
        """An n+ diffusion in the substrate under the diode marker (dantenna),
        with one column of contacts at its centre from contact_low up."""
        box = Rect(left, bottom, right, top)
        x, y = box.centre
        self.layout.add_primitive(PRIMS["ndiode"], x=snap(x), y=snap(y),
                                  width=snap(box.right - box.left), height=snap(box.top - box.bottom))
        self.drawing.shapes.append(("Activ", box))
        low = box.bottom if contact_low is None else max(box.bottom, contact_low)
        first, last = self.contact_column(snap(x), low, box.top)
        landing = self.vertical(snap(x), first - self.r("M1.c1"), last + self.r("M1.c1"), self.r("Cnt.a"))
        drawn = DrawnDiode("dantenna", landing, box)
        self.drawing.diodes.append(drawn)
        return drawn

    def bridge(self, left: Rect, right: Rect) -> Rect:
        """Activ between two facing diffusions of one net, over their common height.

        Devices three sites apart leave their diffusions closer than Act.b,
        so where the facing sides share a net they are drawn as one diffusion.
        """
        low, high = max(left.bottom, right.bottom), min(left.top, right.top)
        gap = snap(right.left - left.right)
        if left.right > right.left or low >= high or gap >= self.r("Act.b"):
            raise ValueError(f"{self.name}: diffusions {left} and {right} do not face each other "
                             f"closer than Act.b")
        return self.rect("Activ", left.right, low, right.left, high)

    def join(self, left: Rect, right: Rect) -> Rect:
        """Metal1 across two landings of one net, over their common height."""
        low, high = max(left.bottom, right.bottom), min(left.top, right.top)
        return self.metal1(left.left, low, right.right, high)

    def path(self, points, width=None, layer="Metal1") -> list:
        """Wire along a Manhattan path of (x, y) points, Metal1 at the pin width unless told."""
        default = self.t["pins.metal1_width"] if layer == "Metal1" else self.r("Mn.a")
        half = (width or default) / 2
        pieces = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{self.name}: path step {(x0, y0)} to {(x1, y1)} is not Manhattan")
            pieces.append(self.rect(layer, min(x0, x1) - half, min(y0, y1) - half,
                                    max(x0, x1) + half, max(y0, y1) + half))
        return pieces

    def metal2(self, left, bottom, right, top) -> Rect:
        return self.rect("Metal2", left, bottom, right, top)

    def _pad(self, layer, x, y, side, area):
        """A pad of the given side, stretched along y to the layer's least area."""
        tall = max(side, snap(area / side + 0.0049))
        return self.rect(layer, x - side / 2, y - tall / 2, x + side / 2, y + tall / 2)

    def _via(self, cut, below, above, rule, x, y) -> Rect:
        """A cut with pads on both metals that meet the end-cap enclosures on every side."""
        half = self.r(f"{rule}.a") / 2
        side = 2 * (half + self.r(f"{rule}.c1"))
        self.rect(cut, x - half, y - half, x + half, y + half)
        self._pad(below, x, y, side, self.r("M1.d" if below == "Metal1" else "Mn.d"))
        return self._pad(above, x, y, side, self.r("Mn.d"))

    def via1(self, x, y) -> Rect:
        return self._via("Via1", "Metal1", "Metal2", "V1", x, y)

    def via2(self, x, y) -> Rect:
        return self._via("Via2", "Metal2", "Metal3", "Vn", x, y)

    def supply_pin(self, net: str) -> Rect:
        """The net's Metal3 pin across the cell on its fixed track."""
        centre = self.t[f"metal3.{net.lower()}_offsets"][0]
        half = self.t["metal3.width"] / 2
        pin = self.rect("Metal3", 0, centre - half, self.width, centre + half)
        self.drawing.pins.append(Pin(net, "Metal3", pin, "POWER"))
        return pin

    def pin_x(self, index: int) -> float:
        return snap(self.t["pins.offset"] + index * self.t["pins.grid"])

    def track_near(self, y: float, above: int = 0) -> float:
        """Centre of the horizontal track nearest y, moved up by some tracks."""
        pitch = self.t["row.track_pitch"]
        return snap((round(y / pitch - 0.5) + above + 0.5) * pitch)

    def to_rail(self, landing: Rect, rail: str, width=None):
        """Metal1 from a landing straight to VSS or VDD."""
        x = landing.centre[0]
        if rail == "VSS":
            return self.vertical(x, 0, landing.top, width or (landing.right - landing.left))
        return self.vertical(x, landing.bottom, self.height, width or (landing.right - landing.left))

    def pin(self, name: str, rect: Rect, direction: str):
        self.drawing.pins.append(Pin(name, "Metal1", rect, "SIGNAL", direction))

    # Output

    def finish(self) -> Drawing:
        self.relieve()
        self.rect("prBoundary", 0, 0, self.width, self.height)
        return self.drawing

    def write(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        dbu = layout.dbu
        for shape in self.layout.polygons:
            # a primitive's own device label is left out, so the pins carry the only text
            if isinstance(shape.shape, geo.Label):
                continue
            number, datatype = pdk.gds_layers[shape.mask.name]
            if (number, datatype) == pdk.gds_layers["prBoundary"]:
                number, datatype = BOUNDARY
            index = layout.layer(number, datatype)
            exported = export2db(shape.shape)
            for piece in (exported if not isinstance(exported, (db.DBox, db.DPolygon, db.DSimplePolygon)) else [exported]):
                cell.shapes(index).insert(piece.to_itype(dbu) if hasattr(piece, "to_itype") else piece)
        for pin in self.drawing.pins:
            number = pdk.gds_layers[pin.layer][0]
            box = db.DBox(pin.rect.left, pin.rect.bottom, pin.rect.right, pin.rect.top)
            cell.shapes(layout.layer(number, 2)).insert(box.to_itype(dbu))
            text = db.DText(pin.name, db.DTrans(db.DVector(*pin.rect.centre)))
            cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(text.to_itype(dbu))
        return cell
