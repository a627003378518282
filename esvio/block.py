# ---------------------------------------------------------------------------
# block.py  demonstrator platform, floorplan, grid and their checks
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, registry, template
from .generated import header
from .paths import ROOT

PLATFORM = ROOT / "build" / "platform"
STRAP_WIDTH = 1.20          # Metal4 straps
STRAP_PITCH = 15.36         # 32 sites, each strap pair
SUPPLY_NETS = ("VDD", "VSS", "VDDIO", "VDDL")

# Floorplan of esvio_port4
ROWS            = 13        # N at the bottom, then alternately FS
ROW_SITES       = 81
MARGIN_SITES    = 12        # die edge to core, left and right
MARGIN_ROWS     = 1         # die edge to core, bottom and top
MIN_UTILISATION = 0.60      # every instance but fillers, over the core
ANTENNA_ITERATIONS = 5      # the flow's default, stated


class GridError(ValueError):
    pass


class FloorplanError(ValueError):
    pass


class PlatformError(ValueError):
    pass


@dataclass(frozen=True)
class Fixed:
    """An island cell fixed before placement. It stands in row, start or end
    sites from the row's left or right end, or in the row across the VDD edge
    of the cell named beside, with its near edge at that cell's band corner
    and its body on side (left or right) of the corner."""
    instance: str
    master: str
    row: int | None = None
    start: int | None = None
    end: int | None = None
    beside: str = ""
    side: str = ""


# Island cells of esvio_port4, in both row orientations at a row end and at a band corner
ISLANDS = (
    Fixed("u_lc0", "esvio_level_converter", row=3, start=1),
    Fixed("u_lc1", "esvio_level_converter", beside="u_lc0", side="right"),
    Fixed("u_lc3", "esvio_level_converter", row=0, end=1),
    Fixed("u_lc2", "esvio_level_converter", beside="u_lc3", side="left"),
)


# Island cell placement

@dataclass(frozen=True)
class Placement:
    instance: str
    master: str
    row: int
    site: int
    sites: int

    @property
    def end(self) -> int:
        return self.site + self.sites

    @property
    def orient(self) -> str:
        return "FS" if self.row % 2 else "N"


def areas(spec: template.Template) -> tuple:
    """Die and core as (left, bottom, right, top) in um, the core on whole sites and rows."""
    left, bottom = MARGIN_SITES * spec.site, MARGIN_ROWS * spec.height
    right, top = left + ROW_SITES * spec.site, bottom + ROWS * spec.height
    die = (0.0, 0.0, right + left, top + bottom)
    return tuple(round(v, 4) for v in die), tuple(round(v, 4) for v in (left, bottom, right, top))


def vdd_neighbour(row: int) -> int:
    """The row across a row's VDD edge: an N row has it on top, an FS row at the bottom."""
    return row - 1 if row % 2 else row + 1


def band_corner(name: str, spec: template.Template) -> float:
    """x in um of the top corner of a cell's VDD NWell band nearest its island, from the drawing."""
    from .cells import generator
    drawing = generator(name).draw(spec).finish()
    scale = 1000
    wells = db.Region()
    for layer, box in drawing.shapes:
        if layer == "NWell":
            wells.insert(db.Box(*(round(v * scale) for v in (box.left, box.bottom, box.right, box.top))))
    side = round(spec["islands.side_clearance"] * scale)
    ceiling = round((drawing.height - spec["islands.top_clearance"]) * scale)
    width = round(drawing.width * scale)
    islands, bands = [], []
    for polygon in wells.merged().each():
        box = polygon.bbox()
        inside = box.left >= side and box.right <= width - side and box.top <= ceiling
        (islands if inside else bands).append(polygon)
    if not islands or not bands:
        raise FloorplanError(f"{name}: its NWell holds {len(islands)} islands and {len(bands)} other wells; "
                             "a band corner needs both")
    band = max(bands, key=lambda polygon: polygon.area())
    top = band.bbox().top
    left = min(polygon.bbox().left for polygon in islands)
    right = max(polygon.bbox().right for polygon in islands)

    def distance(x):
        return max(left - x, x - right, 0)

    corners = sorted({point.x for point in band.each_point_hull() if point.y == top}, key=distance)
    if len(corners) > 1 and distance(corners[0]) == distance(corners[1]):
        raise FloorplanError(f"{name}: the band's top corners at {corners[0] / scale:g} and "
                             f"{corners[1] / scale:g} um are equally near the island")
    return corners[0] / scale


def place(islands, spec: template.Template, rows: int = ROWS, sites: int = ROW_SITES) -> list:
    """Row and site of each fixed cell, checked against the rows and the taps."""
    placed, corners = {}, {}
    for item in islands:
        width = registry.entry(item.master).sites
        if item.beside:
            if item.row is not None or item.start is not None or item.end is not None:
                raise FloorplanError(f"{item.instance}: a cell beside another takes no row, start or end")
            if item.beside not in placed:
                raise FloorplanError(f"{item.instance}: {item.beside} is not placed before it")
            other = placed[item.beside]
            if other.master not in corners:
                corners[other.master] = band_corner(other.master, spec)
            edge = math.floor(other.site + corners[other.master] / spec.site + 0.5)
            if item.side not in ("left", "right"):
                raise FloorplanError(f"{item.instance}: side {item.side!r} is neither left nor right")
            site = edge if item.side == "right" else edge - width
            row = vdd_neighbour(other.row)
        else:
            if item.row is None or (item.start is None) == (item.end is None):
                raise FloorplanError(f"{item.instance}: give a row and one of start and end, or beside")
            row = item.row
            site = item.start if item.start is not None else sites - item.end - width
        if item.instance in placed:
            raise FloorplanError(f"{item.instance} is listed twice")
        placed[item.instance] = Placement(item.instance, item.master, row, site, width)
    result = list(placed.values())
    check_arrangement(result, spec, rows, sites)
    return result


# Taps

def tap_sites(spec: template.Template, rows: int = ROWS, sites: int = ROW_SITES) -> dict:
    """First site of each tap that tapcell puts into empty rows, per row.

    tapcell -distance d sets taps 2d apart, from d in even rows and from 2d
    in odd rows, and d apart in the bottom and top rows, which have no
    neighbour to share taps with. The pattern starts at each row's left end.
    """
    interval = spec["taps.max_interval_sites"]
    width = registry.entry(registry.with_role("tap")[0]).sites
    found = {}
    for row in range(rows):
        edge = row in (0, rows - 1)
        pitch = interval // 2 if edge else interval
        first = interval // 2 if edge or row % 2 == 0 else interval
        found[row] = list(range(first, sites - width + 1, pitch))
    return found


def runs(taps, tap_width: int, sites: int) -> list:
    """(first site, length) of every stretch of a row without a tap."""
    edges = [0] + [edge for tap in sorted(taps) for edge in (tap, tap + tap_width)] + [sites]
    return [(edges[k], edges[k + 1] - edges[k]) for k in range(0, len(edges), 2)]


def check_arrangement(placements, spec: template.Template, rows: int = ROWS, sites: int = ROW_SITES) -> dict:
    """The taps that tapcell will place beside the fixed cells, per row.

    tapcell leaves out a tap that a fixed cell covers wholly, and moves a tap
    that one covers by one site, and every later tap of that row with it; it
    reports neither. A cell over part of a tap is refused here, and the rows
    are judged on the taps that remain.
    """
    interval = spec["taps.max_interval_sites"]
    tap_width = registry.entry(registry.with_role("tap")[0]).sites
    for item in placements:
        if not 0 <= item.row < rows or item.site < 0 or item.end > sites:
            raise FloorplanError(f"{item.instance} at row {item.row}, sites {item.site} to {item.end}, "
                                 f"leaves the {rows} rows of {sites} sites")
    for k, first in enumerate(placements):
        for second in placements[k + 1:]:
            if first.row == second.row and first.site < second.end and second.site < first.end:
                raise FloorplanError(f"{first.instance} and {second.instance} overlap in row {first.row}")
    kept = {}
    for row, taps in tap_sites(spec, rows, sites).items():
        kept[row] = []
        for tap in taps:
            under = [item for item in placements if item.row == row and tap < item.end and item.site < tap + tap_width]
            for item in under:
                if not item.site <= tap <= item.end - tap_width:
                    raise FloorplanError(f"{item.instance} covers part of the tap at row {row}, site {tap}; "
                                         "tapcell would move that tap and every later one in the row")
            if not under:
                kept[row].append(tap)
        start, length = max(runs(kept[row], tap_width, sites), key=lambda run: run[1])
        if length > interval:
            raise FloorplanError(f"row {row} has {length} sites without a tap from site {start}, "
                                 f"more than {interval}")
    return kept


def floorplan_tcl(placements, rows: int = ROWS, sites: int = ROW_SITES) -> str:
    lines = [header("floorplan.tcl", "esvio/block.py", "ISLANDS and the drawn cells"), "", FIX_PROC.strip(), "",
             "# Island cells", f"esvio_rows {rows} {sites}"]
    for item in placements:
        lines.append(f"esvio_fix {item.instance:<8} {item.master} {item.row} {item.site:>3} {item.sites:>3} {item.orient}")
    return "\n".join(lines) + "\n"


def floorplan_mk(spec: template.Template, script: Path) -> str:
    die, core = areas(spec)
    return "\n".join([
        header("floorplan.mk", "esvio/block.py", "its floorplan constants"),
        f"export DIE_AREA           = {' '.join(f'{v:g}' for v in die)}",
        f"export CORE_AREA          = {' '.join(f'{v:g}' for v in core)}",
        f"export POST_FLOORPLAN_TCL = {script}",
        "",
    ])


# The rows are taken by height, so the index is the row's from the bottom.
# FIRM is DEF's FIXED, which global and detailed placement leave alone.
FIX_PROC = r"""
proc esvio_rows {rows sites} {
  set found [lmap r [[ord::get_db_block] getRows] {$r getSiteCount}]
  if {[llength $found] != $rows || [lsort -unique $found] ne $sites} {
    error "esvio_rows: the core has [llength $found] rows of [lsort -unique $found] sites, the floorplan $rows of $sites"
  }
}

proc esvio_fix {instance master row site sites orient} {
  set block [ord::get_db_block]
  set inst [$block findInst $instance]
  if {$inst eq "NULL"} {
    error "esvio_fix: no instance $instance"
  }
  set found [[$inst getMaster] getName]
  if {$found ne $master} {
    error "esvio_fix: $instance is an $found, not an $master"
  }
  set rows [lsort -integer -index 0 [lmap r [$block getRows] {list [lindex [$r getOrigin] 1] $r}]]
  if {$row < 0 || $row >= [llength $rows]} {
    error "esvio_fix: $instance in row $row leaves the [llength $rows] rows"
  }
  set r [lindex $rows $row 1]
  set step [[$r getSite] getWidth]
  if {[[$inst getMaster] getWidth] != $sites * $step} {
    error "esvio_fix: $master is [[$inst getMaster] getWidth] units wide, not $sites sites"
  }
  if {$site < 0 || $site + $sites > [$r getSiteCount]} {
    error "esvio_fix: $instance at sites $site to [expr {$site + $sites}] leaves row $row of [$r getSiteCount] sites"
  }
  set want [dict get {N R0 FS MX} $orient]
  if {[$r getOrient] ne $want} {
    error "esvio_fix: row $row is [$r getOrient], and $instance is meant for an $orient row"
  }
  lassign [$r getOrigin] x y
  $inst setOrient $want
  $inst setLocation [expr {$x + $site * $step}] $y
  $inst setPlacementStatus FIRM
}
"""


# Platform files

def merged_lef(folder: Path) -> str:
    """The site and every core cell in one library LEF, as the flow reads one file."""
    parts = []
    for name in ["esvio_site", *registry.names()]:
        path = folder / f"{name}.lef"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run esvio build core first")
        text = path.read_text()
        body = re.search(r"^(SITE|MACRO) .*?^END \S+\s*$", text, re.M | re.S)
        if not body:
            raise ValueError(f"{path} holds no SITE or MACRO")
        parts.append(body.group(0).rstrip())
    return "\n".join([header("esvio.lef", "esvio/block.py", "build/lef"),
                      "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", *parts, "", "END LIBRARY", ""])


def tracks(spec: template.Template) -> str:
    pitch, site = spec["row.track_pitch"], spec.site
    lines = [header("make_tracks.tcl", "esvio/block.py", "spec/template.toml")]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        lines.append(f"make_tracks {layer} -x_offset {site / 2:g} -x_pitch {site:g} "
                     f"-y_offset {pitch / 2:g} -y_pitch {pitch:g}")
    return "\n".join(lines) + "\n"


def tapcell(spec: template.Template) -> str:
    distance = spec["taps.max_interval_sites"] * spec.site
    tap = registry.with_role("tap")[0]
    shortest = spec["taps.min_segment_sites"] * spec.site
    return (header("tapcell.tcl", "esvio/block.py", "spec/template.toml") + "\n\n"
            "# a row segment must hold a tied cell, and a one-site filler has no tie\n"
            f"cut_rows -row_min_width {shortest:g}\n"
            f"tapcell -distance {distance / 2:g} -tapcell_master {tap}\n")


def stripe_offsets(spec: template.Template, net: str) -> list:
    """Centres of a net's Metal3 stripes above the lowest row's bottom, in one 2-row period."""
    return [round(centre, 4) for centre in spec[f"metal3.{net.lower()}_offsets"]]


def pdn(spec: template.Template) -> str:
    """The block's power grid."""
    # followpins take one width for both nets, so the narrower rail sets it
    rail = min(spec["rails.vss_width"], spec["rails.vdd_width"])
    period = 2 * spec.height
    lines = [
        header("pdn.tcl", "esvio/block.py", "spec/template.toml"),
        "",
        "# Connections",
        *(f"add_global_connection -net {{{net}}} -pin_pattern {{^{net}$}} -{'ground' if net == 'VSS' else 'power'}"
          for net in SUPPLY_NETS),
        "global_connect",
        "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDIO VDDL}",
        "",
        "# Grid",
        "define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{2 * rail:g}}} -followpins -nets {{VDD VSS}}",
    ]
    lines.append("")
    lines.append("# VDDIO and VDDL on the cells' Metal3 pin tracks, both row orientations")
    for net in ("VDDIO", "VDDL"):
        for offset in stripe_offsets(spec, net):
            lines.append(f"add_pdn_stripe -grid {{grid}} -layer {{Metal3}} -width {{{spec['metal3.width']:g}}} "
                         f"-pitch {{{period:g}}} -offset {{{offset:g}}} -nets {{{net}}} -extend_to_boundary")
    lines += [
        "",
        "# Metal4 straps, to the block's edge",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal4}} -width {{{STRAP_WIDTH:g}}} -spacing {{{STRAP_WIDTH:g}}} "
        f"-pitch {{{STRAP_PITCH:g}}} -offset {{{STRAP_PITCH / 4:g}}} -nets {{VDD VSS}} -extend_to_boundary",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal4}} -width {{{STRAP_WIDTH:g}}} -spacing {{{STRAP_WIDTH:g}}} "
        f"-pitch {{{STRAP_PITCH:g}}} -offset {{{3 * STRAP_PITCH / 4:g}}} -nets {{VDDIO VDDL}} -extend_to_boundary",
        "add_pdn_connect -grid {grid} -layers {Metal1 Metal4}",
        "add_pdn_connect -grid {grid} -layers {Metal3 Metal4}",
    ]
    return "\n".join(lines) + "\n"


def fastroute() -> str:
    return (header("fastroute.tcl", "esvio/block.py", "the flow's layer names") + "\n"
            "set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.10\n"
            "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")


# Antenna repair

def antenna_cell() -> str:
    """The one cell of the registry with the role antenna."""
    found = registry.with_role("antenna")
    if len(found) != 1:
        raise PlatformError(f"spec/cells.toml has {len(found)} cells with the role antenna; "
                            "the flow's antenna repair needs exactly one")
    return found[0]


def check_diode(lef_text: str, name: str) -> float:
    """The diode's ANTENNADIFFAREA in um2, from a library LEF in which it is
    the only CORE ANTENNACELL macro and has one signal pin."""
    macros = dict(re.findall(r"^MACRO (\S+)\s*\n(.*?)^END \1\s*$", lef_text, re.M | re.S))
    antennas = sorted(macro for macro, body in macros.items() if re.search(r"^\s*CLASS CORE ANTENNACELL ;", body, re.M))
    if antennas != [name]:
        raise PlatformError(f"the library LEF holds the antenna cells {antennas or 'none'}; the flow's repair "
                            f"takes the first it finds, so {name} must be the only one")
    pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", macros[name], re.M | re.S)
    signal = [(pin, body) for pin, body in pins if re.search(r"^\s*USE SIGNAL ;", body, re.M)]
    if len(signal) != 1:
        raise PlatformError(f"{name} has {len(signal)} signal pins; an antenna diode has one")
    pin, body = signal[0]
    area = re.findall(r"^\s*ANTENNADIFFAREA (\S+) LAYER \S+ ;", body, re.M)
    try:
        value = sum(float(text) for text in area)
    except ValueError:
        raise PlatformError(f"{name} pin {pin}: unreadable ANTENNADIFFAREA {area}") from None
    if not value > 0:
        raise PlatformError(f"{name} pin {pin} has no ANTENNADIFFAREA, so the flow's repair would not take it")
    return value


def antenna_tcl(name: str) -> str:
    return "\n".join([header("antenna.tcl", "esvio/block.py", "spec/cells.toml"), "", DIODE_PROC.strip(), "",
                       f"esvio_diode {name}", ""])


# repair_antennas, called without a cell, takes the first CORE_ANTENNACELL
# master it finds, so the platform's diode must be the only one.
DIODE_PROC = r"""
proc esvio_diode {name} {
  set found {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      if {[$master getType] eq "CORE_ANTENNACELL"} {
        lappend found [$master getName]
      }
    }
  }
  if {$found ne [list $name]} {
    error "esvio_diode: the libraries hold the antenna cells {$found}; the repair must find $name alone"
  }
  set signal {}
  foreach term [[[ord::get_db] findMaster $name] getMTerms] {
    if {[$term getSigType] eq "SIGNAL"} {
      lappend signal [$term getName]
    }
  }
  if {[llength $signal] != 1} {
    error "esvio_diode: $name has the signal pins {$signal}, not one"
  }
  puts "esvio_diode: antenna repair uses $name, pin $signal"
}
"""


def config(spec: template.Template, lef: Path, liberty: Path, gds: Path) -> str:
    flow_platform = "$(FLOW_HOME)/platforms/ihp-sg13g2"
    tech = kit.path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    fillers = sorted(registry.with_role("filler"), key=lambda name: -registry.entry(name).sites)
    unused = registry.with_role("tap") + fillers
    tiehi, tielo, buffer = (registry.with_role(role)[0] for role in ("tiehi", "tielo", "buffer"))
    diode = antenna_cell()
    return "\n".join([
        header("config.mk", "esvio/block.py", "spec/cells.toml and spec/template.toml"),
        "export PROCESS = ihp-sg13g2",
        f"export TECH_LEF = {tech}",
        f"export SC_LEF = {lef}",
        f"export LIB_FILES = {liberty}",
        f"export GDS_FILES = {gds}",
        f"export DONT_USE_CELLS = {' '.join(unused)}",
        f"export FILL_CELLS = {' '.join(fillers)}",
        f"export TIEHI_CELL_AND_PORT = {tiehi} HI",
        f"export TIELO_CELL_AND_PORT = {tielo} LO",
        f"export MIN_BUF_CELL_AND_PORTS = {buffer} A Y",
        "export PLACE_SITE = esvio_site",
        "export IO_PLACER_V = Metal2",
        "export IO_PLACER_H = Metal5",
        f"export PDN_TCL = {PLATFORM / 'pdn.tcl'}",
        f"export TAPCELL_TCL = {PLATFORM / 'tapcell.tcl'}",
        f"export FASTROUTE_TCL = {PLATFORM / 'fastroute.tcl'}",
        f"# antenna check and repair after global and detailed routing, with {diode}",
        "export SKIP_ANTENNA_REPAIR = 0",
        "export SKIP_ANTENNA_REPAIR_POST_DRT = 0",
        f"export MAX_REPAIR_ANTENNAS_ITER_GRT = {ANTENNA_ITERATIONS}",
        f"export MAX_REPAIR_ANTENNAS_ITER_DRT = {ANTENNA_ITERATIONS}",
        f"export PRE_GLOBAL_ROUTE_TCL = {PLATFORM / 'antenna.tcl'}",
        "export MIN_ROUTING_LAYER = Metal2",
        "export MAX_ROUTING_LAYER = Metal5",
        f"export KLAYOUT_TECH_FILE = {flow_platform}/sg13g2.lyt",
        f"export RCX_RULES = {flow_platform}/rcx_patterns.rules",
        f"export PWR_NETS_VOLTAGES = VDD {spec['rating.sg13_hv_nmos.settled']:g}",
        "export GND_NETS_VOLTAGES = VSS 0.0",
        "export IR_DROP_LAYER = Metal1",
        "",
    ])


def write_platform(spec: template.Template | None = None, out: Path = PLATFORM) -> Path:
    spec = spec or template.load()
    out.mkdir(parents=True, exist_ok=True)
    lef = out / "esvio.lef"
    merged = merged_lef(ROOT / "build" / "lef")
    check_diode(merged, antenna_cell())
    lef.write_text(merged)
    liberty = ROOT / "liberty" / "esvio_typ.lib"
    if not liberty.is_file():
        raise FileNotFoundError(f"{liberty} is missing; run esvio char --update first")
    gds = ROOT / "build" / "gds" / "esvio_core.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run esvio build core first")
    (out / "config.mk").write_text(config(spec, lef, liberty, gds))
    (out / "make_tracks.tcl").write_text(tracks(spec))
    (out / "tapcell.tcl").write_text(tapcell(spec))
    (out / "pdn.tcl").write_text(pdn(spec))
    (out / "fastroute.tcl").write_text(fastroute())
    (out / "antenna.tcl").write_text(antenna_tcl(antenna_cell()))
    (out / "floorplan.tcl").write_text(floorplan_tcl(place(ISLANDS, spec)))
    (out / "floorplan.mk").write_text(floorplan_mk(spec, out / "floorplan.tcl"))
    (out / "setRC.tcl").write_text(header("setRC.tcl", "esvio/block.py", "the flow's RC values of the kit") + "\n"
                                   "source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl\n")
    return out


# Grid check

@dataclass
class Row:
    y: float
    flipped: bool
    left: float = 0.0
    right: float = 0.0


def def_text(path: Path, error) -> tuple:
    """A DEF's text and its database units per um; error is the exception to raise."""
    if not path.is_file():
        raise error(f"{path} does not exist")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units:
        raise error(f"{path} has no UNITS line")
    return text, int(units.group(1))


def read_def(path: Path) -> dict:
    """Rows, database units and the Metal3 special wires of each net, from a DEF."""
    text, scale = def_text(path, GridError)
    rows = [Row(int(y) / scale, orient in ("FS", "MX"), int(x) / scale, (int(x) + int(count) * int(step)) / scale)
            for x, y, orient, count, step in
            re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    if not rows:
        raise GridError(f"{path} has no ROW")
    special = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S)
    if not special:
        raise GridError(f"{path} has no SPECIALNETS section")
    wires = {}
    for block in re.split(r"^\s*- ", special.group(1), flags=re.M)[1:]:
        net = block.split()[0]
        for width, x0, y0, x1, y1 in re.findall(
                r"Metal3 (\d+) \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+|\*) (-?\d+|\*) \)", block):
            if y1 != "*" and y1 != y0:
                continue
            ends = sorted([int(x0), int(x1) if x1 != "*" else int(x0)])
            wires.setdefault(net, []).append((int(y0) / scale, int(width) / scale, ends[0] / scale, ends[1] / scale))
    return {"rows": rows, "wires": wires}


def check_grid(path: Path, spec: template.Template | None = None) -> list:
    """Every VDDIO and VDDL Metal3 stripe on a pin track of its net in both row
    orientations, and every row's pin tracks covered. Returns the faults found."""
    spec = spec or template.load()
    found = read_def(path)
    height, width = spec.height, spec["metal3.width"]
    faults = []
    for net in ("VDDIO", "VDDL"):
        centre = spec[f"metal3.{net.lower()}_offsets"][0]
        wanted = sorted(round(row.y + (height - centre if row.flipped else centre), 3) for row in found["rows"])
        stripes = found["wires"].get(net, [])
        if not stripes:
            faults.append(f"{net}: no Metal3 stripe")
            continue
        left = min(row.left for row in found["rows"])
        right = max(row.right for row in found["rows"])
        for y, stripe_width, start, end in stripes:
            if abs(stripe_width - width) > 1e-6:
                faults.append(f"{net}: stripe at {y:.3f} um is {stripe_width:g} um wide, the pins {width:g} um")
            if not any(abs(y - track) < 1e-3 for track in wanted):
                near = min(wanted, key=lambda track: abs(track - y))
                faults.append(f"{net}: stripe at {y:.3f} um is on no pin track (nearest {near:.3f} um)")
            elif start > left + 1e-6 or end < right - 1e-6:
                faults.append(f"{net}: stripe at {y:.3f} um runs from {start:g} to {end:g} um, "
                              f"short of the rows' {left:g} to {right:g} um")
        for track in wanted:
            if not any(abs(y - track) < 1e-3 for y, *_ in stripes):
                faults.append(f"{net}: pin track at {track:.3f} um has no stripe")
    return faults


# Floorplan check

@dataclass(frozen=True)
class Cell:
    name: str
    master: str
    status: str
    row: int
    site: int
    sites: int
    orient: str


def read_cells(path: Path) -> dict:
    """Rows and placed instances of a DEF, in database units."""
    text, scale = def_text(path, FloorplanError)
    rows = sorted(((int(y), int(x), orient, int(count), int(step)) for x, y, orient, count, step in
                   re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\w+) DO (\d+) BY 1 STEP (\d+) 0", text, re.M)))
    if not rows:
        raise FloorplanError(f"{path} has no ROW")
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise FloorplanError(f"{path} has no COMPONENTS section")
    entries = [" ".join(entry.split()) for entry in section.group(2).split(";") if entry.strip()]
    if len(entries) != int(section.group(1)):
        raise FloorplanError(f"{path} lists {len(entries)} components under COMPONENTS {section.group(1)}")
    instances, unplaced = [], []
    for entry in entries:
        loose = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \w+)?(?: \+ UNPLACED)?", entry)
        if loose:
            unplaced.append(loose.group(1))
            continue
        match = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", entry)
        if not match:
            raise FloorplanError(f"{path}: component {entry!r} is neither placed nor unplaced")
        name, master, status, x, y, orient = match.groups()
        instances.append((name, master, status, int(x), int(y), orient))
    return {"scale": scale, "rows": rows, "instances": instances, "unplaced": unplaced}


def placement_faults(found: dict, spec: template.Template, islands=ISLANDS) -> tuple:
    """Faults of the rows, the fixed cells, overlaps and taps, and the cells read in sites."""
    step = round(spec.site * found["scale"])
    rows = found["rows"]
    if len(rows) != ROWS or any(count != ROW_SITES or pitch != step for _, _, _, count, pitch in rows):
        return [f"the DEF has {len(rows)} rows of {sorted({row[3] for row in rows})} sites; "
                f"the floorplan has {ROWS} rows of {ROW_SITES}"], None
    faults = []
    for index, (_, _, orient, _, _) in enumerate(rows):
        want = "FS" if index % 2 else "N"
        if orient != want:
            faults.append(f"row {index} is {orient}, not {want}")

    # instances in sites
    cells = []
    for name, master, status, x, y, orient in found["instances"]:
        index = next((k for k, row in enumerate(rows) if row[0] == y), None)
        if index is None:
            faults.append(f"{name} at y = {y / found['scale']:g} um stands on no row")
            continue
        if (x - rows[index][1]) % step:
            faults.append(f"{name} at x = {x / found['scale']:g} um is off the site grid")
            continue
        if master not in registry.cells():
            faults.append(f"{name} is an {master}, which is no row cell")
            continue
        cell = Cell(name, master, status, index, (x - rows[index][1]) // step, registry.entry(master).sites, orient)
        if cell.site < 0 or cell.site + cell.sites > ROW_SITES:
            faults.append(f"{name} at sites {cell.site} to {cell.site + cell.sites} leaves row {index}")
        cells.append(cell)

    # fixed island cells
    placements = place(islands, spec)
    named = {cell.name: cell for cell in cells}
    for item in placements:
        cell = named.get(item.instance)
        if cell is None:
            faults.append(f"{item.instance} is missing")
            continue
        found_at = (cell.master, cell.status, cell.row, cell.site, cell.orient)
        if found_at != (item.master, "FIXED", item.row, item.site, item.orient):
            faults.append(f"{item.instance} is an {cell.master}, {cell.status} in row {cell.row} at site {cell.site}, "
                          f"{cell.orient}; the floorplan fixes an {item.master} in row {item.row} at site "
                          f"{item.site}, {item.orient}")

    # overlaps and taps
    interval = spec["taps.max_interval_sites"]
    tap = registry.with_role("tap")[0]
    expected = check_arrangement(placements, spec)
    for row in range(ROWS):
        inside = sorted((cell for cell in cells if cell.row == row), key=lambda cell: cell.site)
        for first, second in zip(inside, inside[1:]):
            if second.site < first.site + first.sites:
                faults.append(f"{first.name} and {second.name} overlap in row {row}")
        placed = [cell.site for cell in inside if cell.master == tap and cell.status == "FIXED"]
        if placed != expected[row]:
            faults.append(f"row {row} has tapcell's taps at sites {placed}, the floorplan expects {expected[row]}")
        taps = [cell.site for cell in inside if cell.master == tap]
        start, length = max(runs(taps, registry.entry(tap).sites, ROW_SITES), key=lambda run: run[1])
        if length > interval:
            faults.append(f"row {row} has {length} sites without a tap from site {start}, more than {interval}")
    return faults, cells


def check_floorplan(path: Path, spec: template.Template | None = None, islands=ISLANDS) -> tuple:
    """Faults of a finished block's floorplan, and its figures."""
    spec = spec or template.load()
    found = read_cells(path)
    faults, cells = placement_faults(found, spec, islands)
    if cells is None:
        return faults, {}
    faults += [f"{name} is not placed" for name in found["unplaced"]]

    # filled rows and utilisation
    for row in range(ROWS):
        covered = sum(cell.sites for cell in cells if cell.row == row)
        if covered != ROW_SITES:
            faults.append(f"row {row}: its cells cover {covered} of {ROW_SITES} sites")
    fillers = set(registry.with_role("filler"))
    used = sum(cell.sites for cell in cells if cell.master not in fillers)
    utilisation = used / (ROWS * ROW_SITES)
    if utilisation < MIN_UTILISATION:
        faults.append(f"utilisation {utilisation:.1%} without fillers is below {MIN_UTILISATION:.0%}")

    # neighbours of the fixed cells
    beside = {}
    for item in islands:
        cell = next((cell for cell in cells if cell.name == item.instance), None)
        if cell is None:
            continue
        row = sorted((other for other in cells if other.row == cell.row), key=lambda other: other.site)
        at = row.index(cell)
        beside[cell.name] = (row[at - 1].master if at > 0 else "row start",
                             row[at + 1].master if at + 1 < len(row) else "row end")
    counts = {}
    for cell in cells:
        counts[cell.master] = counts.get(cell.master, 0) + 1
    return faults, {"utilisation": utilisation, "used_sites": used, "sites": ROWS * ROW_SITES,
                    "counts": dict(sorted(counts.items())), "beside": beside}
