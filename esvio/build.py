# ---------------------------------------------------------------------------
# build.py  esvio build core: GDS, LEF, CDL and Verilog
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as db

from . import netlist, registry, template, views
from .cells import generator
from .paths import BUILD, ROOT

TIMING_LIBERTY = "liberty/esvio_typ.lib"


def verilog_delays(liberty_path: Path) -> tuple:
    """(parsed library or None, the sentence that names where delays come from)."""
    if not liberty_path.is_file():
        return None, ""
    from .char import liberty
    from .char.settings import settings
    pick = settings()["pick"]
    library = liberty.read(liberty_path)
    return library, (f"{liberty_path.name}, cell_rise and cell_fall at slew index {pick['verilog_slew']} "
                     f"and load index {pick['verilog_load']}")


def verilog_text(name: str, library, source: str) -> str:
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
    delays = None
    if library is not None and circuit.devices and _has_cell(library, name):
        from .char.settings import settings
        pick = settings()["pick"]
        delays = views.specify_delays(library, name, pick["verilog_slew"], pick["verilog_load"])
    entry = registry.entry(name)
    return views.verilog(circuit, delays, source, entry.bias_levels(), entry.has_logic)


def _has_cell(library, name: str) -> bool:
    """A cell drawn since the last characterisation has no delays yet; esvio char adds them."""
    return any(str(group.args[0]).strip('"') == name for group in library.get_groups("cell"))


def core_views(spec: template.Template) -> dict:
    """Every view of every core cell, in memory: {relative path: text or layout}."""
    registry.check_widths(registry.cells(), spec)
    library, source = verilog_delays(ROOT / TIMING_LIBERTY)
    layout = db.Layout()
    layout.dbu = views.DBU
    files = {"lef/esvio_site.lef": views.site_lef(spec),
             "signoff/cells.toml": registry.signoff_cells()}
    for name, item in registry.cells().items():
        canvas = generator(name).draw(spec)
        drawing = canvas.finish()
        canvas.write(layout)
        circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
        if circuit.name != name:
            raise netlist.NetlistError(f"cells/{name}.spice holds {circuit.name}")
        supplies = [port for port in circuit.ports if port in registry.SUPPLIES]
        if sorted(supplies) != sorted(item.supplies):
            raise registry.RegistryError(f"{name}: the schematic's supplies are {', '.join(supplies)}, "
                                         f"spec/cells.toml lists {', '.join(item.supplies)}")
        missing = set(item.bias) - set(circuit.ports)
        if missing:
            raise registry.RegistryError(f"{name}: bias inputs {', '.join(sorted(missing))} are no ports")
        files[f"lef/{name}.lef"] = views.lef(drawing, circuit, item.cell_class)
        files[f"cdl/{name}.cdl"] = views.cdl(circuit)
        files[f"verilog/{name}.v"] = verilog_text(name, library, source)
    return {"layout": layout, "files": files}


def build_core(out: Path = BUILD, update: bool = False, template_path=None) -> dict:
    spec = template.load(template_path)
    made = core_views(spec)

    # write only once everything was made
    gds = out / "gds" / "esvio_core.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    made["layout"].write(str(gds))
    for relative, text in made["files"].items():
        target = out / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        if update:
            committed = ROOT / relative
            committed.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(target, committed)
    return {"gds": gds, "used_height": spec.used_height(), "height": spec.height,
            "tracks": spec["row.tracks"], "files": sorted(made["files"])}
