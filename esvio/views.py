# ---------------------------------------------------------------------------
# views.py  CDL, LEF and Verilog writers of the row cells
# ---------------------------------------------------------------------------

import klayout.db as db

from . import logic
from .generated import header
from .canvas import Drawing
from .netlist import Subcircuit
from .template import Template

SITE = "esvio_site"
PININFO = {"input": "I", "output": "O", "power": "B", "ground": "B"}
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "power": "INOUT", "ground": "INOUT"}
LEF_USE = {"input": "SIGNAL", "output": "SIGNAL", "power": "POWER", "ground": "GROUND"}
DBU = 0.001


def _um(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# CDL

def cdl(circuit: Subcircuit) -> str:
    kinds = logic.directions(circuit)
    lines = [header(f"{circuit.name}.cdl", "esvio build core (esvio/views.py)", f"cells/{circuit.name}.spice", "*"),
             f".SUBCKT {circuit.name} {' '.join(circuit.ports)}",
             "*.PININFO " + " ".join(f"{p}:{PININFO[kinds[p]]}" for p in circuit.ports)]
    for device in circuit.devices:
        name = device.name if device.name[0] in "Mm" else "M" + device.name[1:]
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={_um(device.width * 1e6)}u l={_um(device.length * 1e6)}u m={device.multiplier}")
    for diode in circuit.diodes:
        name = diode.name if diode.name[0] in "Dd" else "D" + diode.name[1:]
        width, length = diode.width * 1e6, diode.length * 1e6
        lines.append(f"{name} {diode.anode} {diode.cathode} {diode.model} w={_um(width)}u l={_um(length)}u "
                     f"a={_area(width * length)}p p={_um(2 * (width + length))}u m=1")
    lines.append(f".ENDS {circuit.name}")
    return "\n".join(lines) + "\n"


# Verilog

def verilog(circuit: Subcircuit, delays: dict | None = None, source: str = "", bias: dict | None = None,
            has_logic: bool = True) -> str:
    """Function from the schematic; delays {(input, output): (rise ns, fall ns)} from Liberty.
    Bias inputs, held at one level in operation, are left out of the model.

    A cell without logic, whose bench stands in for it, gets its signal ports
    and no function. Its ratioed devices would read as a short to the switch
    model (esvio_clamp_bias joins VDD to VSS through its stack)."""
    has_devices = circuit.devices or circuit.diodes
    if not has_logic:
        kinds = logic.directions(circuit)
        signals = [p for p in circuit.ports if p not in logic.SUPPLIES]
        function = logic.Function([p for p in signals if kinds[p] == "input"],
                                  [p for p in signals if kinds[p] == "output"], {})
    else:
        function = logic.evaluate(circuit, bias) if has_devices else logic.Function([], [], {(): {}})
    held = list(bias or {})
    ports = [p for p in circuit.ports if p in function.inputs + held + function.outputs]
    lines = [header(f"{circuit.name}.v", "esvio build core and esvio char (esvio/views.py)",
                    f"cells/{circuit.name}.spice", "//")]
    if delays:
        lines.append(f"// Delays: {source}.")
    lines += ["`timescale 1ns/1ps", "`celldefine", f"module {circuit.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in function.inputs + held]
    lines += [f"  output {p};" for p in function.outputs]
    for output in function.outputs if has_logic else []:
        lines.append(f"  assign {output} = {logic.expression(function, output)};")
    if delays:
        lines.append("  specify")
        for (pin, output), (rise, fall) in sorted(delays.items()):
            lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def specify_delays(library, cell: str, slew_index: int, load_index: int) -> dict:
    """{(related, pin): (cell_rise, cell_fall)} at one table entry of a parsed Liberty."""
    from .char.liberty import cell_group, table_value
    group = cell_group(library, cell)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            found[related, str(pin.args[0]).strip('"')] = (
                table_value(timing, "cell_rise", slew_index, load_index),
                table_value(timing, "cell_fall", slew_index, load_index))
    return found


# LEF

def site_lef(template: Template) -> str:
    return "\n".join([
        header("esvio_site.lef", "esvio build core (esvio/views.py)", "spec/template.toml"),
        "VERSION 5.7 ;",
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(template.site)} BY {_um(template.height)} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])


def _region(rects) -> db.Region:
    region = db.Region()
    for r in rects:
        region.insert(db.Box(round(r.left / DBU), round(r.bottom / DBU), round(r.right / DBU), round(r.top / DBU)))
    region.merge()
    return region


def _rects(region: db.Region) -> list:
    boxes = []
    for polygon in region.each_merged():
        for piece in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = piece.bbox()
            boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return sorted(boxes, key=lambda b: (b[1], b[0]))


# Antenna areas

def _area(value: float) -> str:
    return f"{value:.6f}".rstrip("0").rstrip(".")


def nets(drawing: Drawing) -> list:
    """Connected metal of the drawing, joined through its vias: [{layer: Region}]."""
    layers = sorted({layer for layer, _ in drawing.shapes if layer.startswith("Metal")})
    pieces = []
    for layer in layers:
        pieces += [(layer, db.Region(polygon)) for polygon in
                   _region([r for kind, r in drawing.shapes if kind == layer]).each_merged()]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for layer, rect in drawing.shapes:
        if not layer.startswith("Via"):
            continue
        level = int(layer[3:])
        cut = _region([rect])
        joined = [index for index, (metal, region) in enumerate(pieces)
                  if metal in (f"Metal{level}", f"Metal{level + 1}") and not region.overlapping(cut).is_empty()]
        if {pieces[index][0] for index in joined} != {f"Metal{level}", f"Metal{level + 1}"}:
            raise ValueError(f"{drawing.name}: {layer} at {rect.centre} lands on no metal on one side")
        for index in joined[1:]:
            parent[root(index)] = root(joined[0])

    found = {}
    for index, (layer, region) in enumerate(pieces):
        net = found.setdefault(root(index), {})
        net[layer] = net.get(layer, db.Region()) + region
    return list(found.values())


def antenna(drawing: Drawing, circuit: Subcircuit) -> dict:
    """{signal port: (gate area, diffusion area)} in um2, from the drawn devices
    and diodes on the metal that each port's pin reaches. The gate area, the
    width of the transistors' diffusion and the diode area on each port must
    equal the schematic's."""
    kinds = logic.directions(circuit)
    connected = nets(drawing)
    found = {}
    for port in circuit.ports:
        if kinds[port] not in ("input", "output"):
            continue
        shapes = [pin for pin in drawing.pins if pin.name == port]
        net = next((net for net in connected for pin in shapes if pin.layer in net
                    and not net[pin.layer].overlapping(_region([pin.rect])).is_empty()), None)
        if net is None:
            raise ValueError(f"{drawing.name}: pin {port} lies on no drawn metal")
        metal1 = net.get("Metal1", db.Region())

        def on(rect):
            return not metal1.overlapping(_region([rect])).is_empty()

        gate = sum(device.width * device.length for device in drawing.devices if on(device.gate))
        diffusions = [diffusion for device in drawing.devices
                      for landing, diffusion in ((device.source, device.source_diffusion),
                                                 (device.drain, device.drain_diffusion)) if on(landing)]
        if any(diffusion is None for diffusion in diffusions):
            raise ValueError(f"{drawing.name}: a device on {port} has no drawn diffusion")
        diodes = [diode.diffusion for diode in drawing.diodes if on(diode.landing)]
        diffusion = _region(diffusions + diodes).area() * DBU * DBU
        drawn_width = sum(piece.top - piece.bottom for piece in diffusions)
        drawn_diode = sum((piece.right - piece.left) * (piece.top - piece.bottom) for piece in diodes)

        # against the schematic
        schematic_gate = sum(d.width * d.length for d in circuit.devices if d.gate == port) * 1e12
        schematic_width = sum(d.width * ((d.drain == port) + (d.source == port)) for d in circuit.devices) * 1e6
        schematic_diode = sum(d.area for d in circuit.diodes if port in (d.anode, d.cathode)) * 1e12
        if abs(gate - schematic_gate) > 1e-4 or abs(drawn_width - schematic_width) > 1e-3:
            raise ValueError(f"{drawing.name}: pin {port} reaches {_area(gate)} um2 of gate and {_um(drawn_width)} um "
                             f"of diffusion in the layout, the schematic {_area(schematic_gate)} um2 and "
                             f"{_um(schematic_width)} um")
        if abs(drawn_diode - schematic_diode) > 1e-4:
            raise ValueError(f"{drawing.name}: pin {port} reaches {_area(drawn_diode)} um2 of diode in the layout, "
                             f"the schematic {_area(schematic_diode)} um2")
        found[port] = (gate, diffusion)
    return found


def lef(drawing: Drawing, circuit: Subcircuit, cell_class: str) -> str:
    kinds = logic.directions(circuit)
    layers = sorted({layer for layer, _ in drawing.shapes if layer.startswith("Metal")})
    metal = {layer: _region([r for kind, r in drawing.shapes if kind == layer]) for layer in layers}
    pins = {}
    for pin in drawing.pins:
        if pin.name not in circuit.ports:
            raise ValueError(f"{drawing.name}: pin {pin.name} is no port of the schematic")
        pins.setdefault(pin.name, {}).setdefault(pin.layer, []).append(pin.rect)
    missing = set(circuit.ports) - set(pins)
    if missing:
        raise ValueError(f"{drawing.name}: ports {', '.join(sorted(missing))} have no pin in the layout")
    for layer in layers:
        for polygon in metal[layer].each_merged():
            owners = [port for port, shapes in pins.items() if layer in shapes
                      and not db.Region(polygon).interacting(_region(shapes[layer])).is_empty()]
            if len(owners) > 1:
                raise ValueError(f"{drawing.name}: one piece of {layer} joins the pins {', '.join(sorted(owners))}")

    lines = [header(f"{drawing.name}.lef", "esvio build core (esvio/views.py)", f"esvio/cells/{drawing.name}.py"),
             "VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {drawing.name}",
             f"  CLASS {cell_class} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {_um(drawing.width)} BY {_um(drawing.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    areas = antenna(drawing, circuit)
    used = {layer: db.Region() for layer in layers}
    for port in circuit.ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {LEF_DIRECTION[kinds[port]]} ;",
                  f"    USE {LEF_USE[kinds[port]]} ;"]
        if port in areas:
            gate, diffusion = areas[port]
            layer = sorted(pins[port])[0]
            if kinds[port] == "input" and (gate > 0 or diffusion == 0):
                lines.append(f"    ANTENNAGATEAREA {_area(gate)} LAYER {layer} ;")
            if kinds[port] == "output" or diffusion > 0:
                lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER {layer} ;")
        if kinds[port] in ("power", "ground") and "Metal1" in pins[port]:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, rects in sorted(pins[port].items()):
            touched = metal[layer].interacting(_region(rects))
            used[layer] += touched
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {' '.join(_um(v) for v in box)} ;" for box in _rects(touched)]
        lines += ["    END", f"  END {port}"]
    obstructions = [(layer, metal[layer] - used[layer]) for layer in layers]
    if any(not rest.is_empty() for _, rest in obstructions):
        lines.append("  OBS")
        for layer, rest in obstructions:
            if not rest.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {' '.join(_um(v) for v in box)} ;" for box in _rects(rest)]
        lines.append("  END")
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
