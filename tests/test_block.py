# ---------------------------------------------------------------------------
# test_block.py  fixed island cells of the demonstrator floorplan
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import replace

import klayout.db as db
import pytest

from esvio import block, cli, kit, registry, template
from esvio.build import build_core
from esvio.paths import ROOT

SPEC = template.load()
CONVERTER = "esvio_level_converter"
WIDTH = registry.entry(CONVERTER).sites
NWELL = (31, 0)


def by_name(placements):
    return {item.instance: item for item in placements}


# Band corner

def test_corner_is_a_top_corner_of_the_built_band():
    gds = ROOT / "build" / "gds" / "esvio_core.gds"
    if not gds.is_file():
        build_core()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CONVERTER)
    wells = list(db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged().each())
    scale = round(1 / layout.dbu)

    # the island keeps its clearance from the side edges, the band is the largest other well
    side = round(SPEC["islands.side_clearance"] * scale)
    width = round(WIDTH * SPEC.site * scale)
    island = [polygon for polygon in wells if side <= polygon.bbox().left and polygon.bbox().right <= width - side]
    band = max((polygon for polygon in wells if polygon not in island), key=lambda polygon: polygon.area())
    assert len(island) == 1
    top = band.bbox().top
    tops = [point.x for point in band.each_point_hull() if point.y == top]

    def distance(x):
        return max(island[0].bbox().left - x, x - island[0].bbox().right, 0)

    corner = round(block.band_corner(CONVERTER, SPEC) * scale)
    assert corner in tops
    assert distance(corner) == min(distance(x) for x in tops)


def test_cell_without_island_has_no_corner():
    with pytest.raises(block.FloorplanError, match="0 islands"):
        block.band_corner("esvio_inv_1", SPEC)


# Arrangement

def test_each_island_cell_where_the_list_says():
    placed = by_name(block.place(block.ISLANDS, SPEC))
    corner = block.band_corner(CONVERTER, SPEC)
    site = SPEC.site

    # row start and row end, one site left for a filler
    assert (placed["u_lc0"].row, placed["u_lc0"].site) == (3, 1)
    assert (placed["u_lc3"].row, placed["u_lc3"].end) == (0, block.ROW_SITES - 1)

    # across the VDD edge, near edge at the band corner
    assert placed["u_lc1"].row == 2
    assert abs(placed["u_lc1"].site * site - (placed["u_lc0"].site * site + corner)) <= site / 2
    assert placed["u_lc2"].row == 1
    assert abs(placed["u_lc2"].end * site - (placed["u_lc3"].site * site + corner)) <= site / 2


def test_both_orientations_at_a_band_corner():
    placed = by_name(block.place(block.ISLANDS, SPEC))
    # N under the corner of an FS cell, and FS over the corner of an N cell
    assert (placed["u_lc0"].orient, placed["u_lc1"].orient) == ("FS", "N")
    assert (placed["u_lc3"].orient, placed["u_lc2"].orient) == ("N", "FS")


def test_vdd_edges_pair_the_rows():
    assert [block.vdd_neighbour(row) for row in range(4)] == [1, 0, 3, 2]


def moved(instance, **where):
    return tuple(block.Fixed(item.instance, item.master, **where) if item.instance == instance else item
                 for item in block.ISLANDS)


def test_cell_over_part_of_a_tap_is_refused():
    # the tap of row 2 stands at sites 20 and 21
    with pytest.raises(block.FloorplanError, match="u_lc1 covers part of the tap at row 2, site 20"):
        block.place(moved("u_lc1", row=2, start=21), SPEC)


def test_cell_that_drops_a_needed_tap_is_refused():
    # u_lc0 over row 2's first tap leaves sites 0 to 59 without one
    with pytest.raises(block.FloorplanError, match="row 2 has 60 sites without a tap from site 0"):
        block.place(moved("u_lc0", row=2, start=0), SPEC)


@pytest.mark.parametrize("instance, where, words", [
    ("u_lc3", {"row": 0, "end": -1}, f"leaves the {block.ROWS} rows of {block.ROW_SITES} sites"),
    ("u_lc0", {"row": 3, "start": -1}, f"leaves the {block.ROWS} rows"),
    ("u_lc0", {"row": block.ROWS, "start": 1}, f"u_lc0 at row {block.ROWS}"),
    ("u_lc2", {"beside": "u_lc3", "side": "right"}, "u_lc2 at row 1, sites 73 to 103, leaves"),
])
def test_cell_leaving_the_row_is_refused(instance, where, words):
    with pytest.raises(block.FloorplanError, match=re.escape(words)):
        block.place(moved(instance, **where), SPEC)


def test_fixed_cells_that_overlap_are_refused():
    with pytest.raises(block.FloorplanError, match="u_lc1 and u_lc3 overlap in row 0"):
        block.place(moved("u_lc1", row=0, start=30), SPEC)


@pytest.mark.parametrize("where, words", [
    ({"beside": "u_lc0", "side": "up"}, "neither left nor right"),
    ({"beside": "u_lc2", "side": "right"}, "u_lc2 is not placed before it"),
    ({"beside": "u_lc0", "side": "right", "row": 2}, "takes no row"),
    ({"row": 2}, "one of start and end"),
    ({"row": 2, "start": 22, "end": 1}, "one of start and end"),
])
def test_garbled_list_is_refused(where, words):
    with pytest.raises(block.FloorplanError, match=words):
        block.place(moved("u_lc1", **where), SPEC)


def test_unknown_master_is_refused():
    islands = (replace(block.ISLANDS[0], master="esvio_level_shifter"),) + block.ISLANDS[1:]
    with pytest.raises(registry.RegistryError, match="esvio_level_shifter is no row cell"):
        block.place(islands, SPEC)


@pytest.mark.parametrize("sites, fails", [(82, False), (83, True)])
def test_run_just_past_the_interval(monkeypatch, sites, fails):
    # one tap at site 40: runs of 40 and sites - 42
    monkeypatch.setattr(block, "tap_sites", lambda spec, rows, sites: {0: [40]})
    if fails:
        with pytest.raises(block.FloorplanError, match="41 sites without a tap from site 42"):
            block.check_arrangement([], SPEC, 1, sites)
    else:
        assert block.check_arrangement([], SPEC, 1, sites) == {0: [40]}


def test_generated_script_says_so():
    text = block.floorplan_tcl(block.place(block.ISLANDS, SPEC))
    assert text.startswith("# floorplan.tcl: generated by esvio/block.py")
    assert len(re.findall(r"^esvio_fix ", text, re.M)) == len(block.ISLANDS)


# The script in OpenROAD

def run_floorplan(folder, script, rows=block.ROWS, sites=block.ROW_SITES, taps=True):
    lef = ROOT / "build" / "lef"
    if not (lef / f"{CONVERTER}.lef").is_file():
        build_core()
    (folder / "esvio.lef").write_text(block.merged_lef(lef))
    (folder / "floorplan.tcl").write_text(script)
    (folder / "tapcell.tcl").write_text(block.tapcell(SPEC) if taps else "")
    tech = kit.path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    die, core = block.areas(SPEC)
    left, bottom = core[:2]
    right, top = left + sites * SPEC.site, bottom + rows * SPEC.height
    (folder / "run.tcl").write_text(f"""read_lef {tech}
read_lef esvio.lef
read_verilog {ROOT / 'block' / 'esvio_port4.v'}
link_design esvio_port4
initialize_floorplan -die_area {{0 0 {right + left:g} {top + bottom:g}}} -core_area {{{left:g} {bottom:g} {right:g} {top:g}}} -site esvio_site
source floorplan.tcl
source tapcell.tcl
write_def floorplan.def
""")
    done = subprocess.run([shutil.which("openroad"), "-exit", "-no_init", "run.tcl"], cwd=folder,
                          capture_output=True, text=True)
    return done, folder / "floorplan.def"


@pytest.fixture(scope="module")
def script():
    return block.floorplan_tcl(block.place(block.ISLANDS, SPEC))


@pytest.fixture(scope="module")
def placed_def(tmp_path_factory, script):
    done, path = run_floorplan(tmp_path_factory.mktemp("floorplan"), script)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return path


def test_script_fixes_every_island_cell(placed_def):
    faults, cells = block.placement_faults(block.read_cells(placed_def), SPEC)
    assert faults == []
    fixed = {cell.name: (cell.row, cell.site, cell.orient, cell.status) for cell in cells if cell.master == CONVERTER}
    assert fixed == {item.instance: (item.row, item.site, item.orient, "FIXED")
                     for item in block.place(block.ISLANDS, SPEC)}


@pytest.mark.parametrize("instance", [item.instance for item in block.ISLANDS])
def test_script_moved_by_one_site_is_caught(tmp_path, script, instance):
    # deliberate test bug: one cell a site to the right
    line = re.search(rf"^esvio_fix {instance} +\S+ +\d+ +(\d+) .*$", script, re.M)
    shifted = line.group(0)[:line.start(1) - line.start(0)] + f"{int(line.group(1)) + 1:>{len(line.group(1))}}" + \
        line.group(0)[line.end(1) - line.start(0):]
    done, path = run_floorplan(tmp_path, script.replace(line.group(0), shifted))
    assert done.returncode == 0, done.stdout[-2000:]
    faults, _ = block.placement_faults(block.read_cells(path), SPEC)
    assert any(fault.startswith(f"{instance} is an {CONVERTER}, FIXED") for fault in faults)


@pytest.mark.parametrize("rows, sites", [(block.ROWS, block.ROW_SITES - 1), (block.ROWS - 1, block.ROW_SITES)])
def test_script_refuses_another_floorplan(tmp_path, script, rows, sites):
    done, _ = run_floorplan(tmp_path, script, rows, sites)
    assert done.returncode != 0
    assert (f"the core has {rows} rows of {sites} sites, the floorplan {block.ROWS} of {block.ROW_SITES}"
            in done.stdout + done.stderr)


@pytest.mark.parametrize("before, after, words", [
    ("0  50  30 N", "0  60  30 N", "u_lc3 at sites 60 to 90 leaves row 0 of 81 sites"),
    ("3   1  30 FS", f"{block.ROWS}   1  30 FS", f"u_lc0 in row {block.ROWS} leaves the {block.ROWS} rows"),
    ("3   1  30 FS", "3   1  30 N", "row 3 is MX, and u_lc0 is meant for an N row"),
    ("3   1  30 FS", "3   1  28 FS", "esvio_level_converter is 14400 units wide, not 28 sites"),
])
def test_script_refuses_a_cell_off_its_row(tmp_path, script, before, after, words):
    assert before in script
    done, _ = run_floorplan(tmp_path, script.replace(before, after))
    assert done.returncode != 0
    assert words in done.stdout + done.stderr


def test_script_refuses_a_wrong_master(tmp_path, script):
    done, _ = run_floorplan(tmp_path, script.replace("esvio_fix u_lc1    esvio_level_converter",
                                                     "esvio_fix u_inv_hold esvio_level_converter"))
    assert done.returncode != 0
    assert "u_inv_hold is an esvio_inv_1, not an esvio_level_converter" in done.stdout + done.stderr


def test_tap_model_matches_tapcell(tmp_path):
    done, path = run_floorplan(tmp_path, "")
    assert done.returncode == 0, done.stdout[-2000:]
    found = block.read_cells(path)
    faults, cells = block.placement_faults(found, SPEC, islands=())
    assert faults == []
    taps = {row: sorted(cell.site for cell in cells if cell.row == row and cell.name.startswith("TAP_"))
            for row in range(block.ROWS)}
    assert taps == block.tap_sites(SPEC)


# Floorplan check of a DEF

def test_unfinished_block_fails(placed_def):
    faults, figures = block.check_floorplan(placed_def, SPEC)
    assert any(f"of {block.ROW_SITES} sites" in fault for fault in faults)
    assert any("below 60%" in fault for fault in faults)
    assert "u_buf_hold is not placed" in faults
    assert figures["beside"]["u_lc0"][0] == "row start"


def test_empty_block_fails(tmp_path, placed_def):
    text = re.sub(r"^COMPONENTS \d+ ;.*?^END COMPONENTS", "COMPONENTS 0 ;\nEND COMPONENTS", placed_def.read_text(),
                  flags=re.M | re.S)
    path = tmp_path / "empty.def"
    path.write_text(text)
    faults, _ = block.check_floorplan(path, SPEC)
    assert "u_lc0 is missing" in faults
    assert f"row 0: its cells cover 0 of {block.ROW_SITES} sites" in faults


def test_other_rows_fail(tmp_path, placed_def):
    path = tmp_path / "rows.def"
    path.write_text(placed_def.read_text().replace("DO 81 BY 1", "DO 82 BY 1", 1))
    faults, figures = block.check_floorplan(path, SPEC)
    assert faults == [f"the DEF has {block.ROWS} rows of [81, 82] sites; the floorplan has {block.ROWS} rows of 81"]
    assert figures == {}


def test_moved_tap_is_caught(tmp_path, placed_def):
    text = placed_def.read_text()
    tap = re.search(r"^ *- TAP_TAPCELL_ROW_2_\d+ esvio_tap .*?\( (\d+) (\d+) \)", text, re.M)
    x = int(tap.group(1))
    path = tmp_path / "moved.def"
    path.write_text(text.replace(tap.group(0), tap.group(0).replace(f"( {x} ", f"( {x - 480} ")))
    faults, _ = block.placement_faults(block.read_cells(path), SPEC)
    assert any(fault.startswith("row 2 has tapcell's taps at sites [19,") for fault in faults)


def test_missing_tap_is_caught(tmp_path, placed_def):
    text = placed_def.read_text()
    taps = re.findall(r"^ *- TAP_TAPCELL_ROW_2_\d+ .*\n", text, re.M)
    count = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    path = tmp_path / "missing.def"
    path.write_text(text.replace(taps[-1], "").replace(f"COMPONENTS {count} ;", f"COMPONENTS {count - 1} ;"))
    faults, _ = block.placement_faults(block.read_cells(path), SPEC)
    assert "row 2 has 59 sites without a tap from site 22, more than 40" in faults


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("UNITS DISTANCE MICRONS", "UNITS"), "no UNITS"),
    (lambda text: re.sub(r"^ROW .*\n", "", text, flags=re.M), "no ROW"),
    (lambda text: re.sub(r"^COMPONENTS \d+ ;", "", text, flags=re.M), "no COMPONENTS"),
    (lambda text: re.sub(r"^COMPONENTS \d+ ;", "COMPONENTS 1 ;", text, flags=re.M), "under COMPONENTS 1"),
    (lambda text: text.replace("+ FIXED", "+ COVER", 1), "neither placed nor unplaced"),
])
def test_unreadable_def(tmp_path, placed_def, change, words):
    path = tmp_path / "garbled.def"
    path.write_text(change(placed_def.read_text()))
    with pytest.raises(block.FloorplanError, match=words):
        block.check_floorplan(path, SPEC)


def test_missing_def_fails_the_command(tmp_path, capsys):
    assert cli.main(["check", "floorplan", "block", "--def", str(tmp_path / "none.def")]) == 1
    assert "does not exist" in capsys.readouterr().err
