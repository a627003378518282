# ---------------------------------------------------------------------------
# test_liberty_views.py  committed Liberty in OpenSTA, Yosys and per mode
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from esvio.char import liberty
from esvio.paths import ROOT

LIBERTY = sorted((ROOT / "liberty").glob("*.lib"))
CONVERTER = "esvio_level_converter"


def problems(path, folder) -> list:
    """Every warning or error that OpenSTA or Yosys prints while reading one Liberty file."""
    found = []
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    for name, command in (("sta", ["-no_splash", "-exit", str(script)]),
                          ("yosys", ["-p", f"read_liberty -lib {path}"])):
        tool = shutil.which(name)
        if tool is None:
            found.append(f"{name} is not on PATH")
            continue
        done = subprocess.run([tool, *command], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        if done.returncode != 0:
            found.append(f"{name} stopped with code {done.returncode}")
        found += [f"{name}: {line.strip()}" for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    return found


def pins(cell) -> dict:
    return {str(group.args[0]).strip('"'): group for group in cell.get_groups("pin")}


def test_every_mode_and_corner_is_committed():
    assert len(LIBERTY) == 14


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.stem)
def test_readers_take_it_without_warning(tmp_path, path):
    assert problems(path, tmp_path) == []


@pytest.mark.parametrize("change, tool", [
    (("level_shifter_type : HL;", "level_shifter_type : XX;"), "sta"),
    (("  cell (esvio_inv_1) {", "  cell (esvio_inv_1) {{"), "sta"),
    (("  cell (esvio_inv_1) {", "  cell (esvio_inv_1) {{"), "yosys"),
])
def test_readers_flag_a_garbled_file(tmp_path, change, tool):
    text = (ROOT / "liberty" / "esvio_typ.lib").read_text()
    assert change[0] in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(change[0], change[1], 1))
    assert any(line.startswith(tool) for line in problems(garbled, tmp_path))


def test_missing_file_is_a_problem(tmp_path):
    assert problems(tmp_path / "none.lib", tmp_path)


# Level-shifter attributes and the bias input in every file

@pytest.fixture(scope="module")
def converters():
    found = {}
    for path in LIBERTY:
        library = liberty.read(path)
        voltages = {name: float(volts) for name, volts in library.get_attributes("voltage_map")}
        found[path.stem] = (voltages, liberty.cell_group(library, CONVERTER))
    return found


def test_shifter_attributes_agree_in_every_file(converters):
    seen = set()
    for name, (voltages, cell) in converters.items():
        assert str(cell["is_level_shifter"]) == "true", name
        kind = str(cell["level_shifter_type"])
        into, out = (tuple(float(v) for v in cell[key]) for key in ("input_voltage_range", "output_voltage_range"))
        seen.add((kind, into, out))
        assert into[0] <= voltages["VDD"] <= into[1], name
        assert out[0] <= voltages["VDDIO"] <= out[1], name
        assert kind == "HL" and voltages["VDDIO"] <= voltages["VDD"], name
    assert len(seen) == 1


def test_shifter_pins_in_every_file(converters):
    for name, (_, cell) in converters.items():
        found = pins(cell)
        assert str(found["UP"]["level_shifter_data_pin"]) == "true", name
        assert str(found["UP"]["related_power_pin"]) == "VDD", name
        assert found["VL"]["level_shifter_data_pin"] is None, name
        for output in ("Q", "QB"):
            assert str(found[output]["related_power_pin"]) == "VDDIO", name
            assert found[output]["output_voltage_range"] == cell["output_voltage_range"], name
        rails = {str(group.args[0]).strip('"'): group for group in cell.get_groups("pg_pin")}
        assert str(rails["VDD"]["std_cell_main_rail"]) == "true", name
        assert rails["VDDIO"]["std_cell_main_rail"] is None, name


def test_every_input_has_a_capacitance(converters):
    for path in LIBERTY:
        for cell in liberty.read(path).get_groups("cell"):
            for pin_name, pin in pins(cell).items():
                if str(pin["direction"]) == "input":
                    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                        assert pin[key] is not None and float(pin[key]) > 0, (path.stem, pin_name, key)
    for name, (_, cell) in converters.items():
        assert 0.5e-3 < float(pins(cell)["VL"]["capacitance"]) < 1.5e-3, name


def test_output_without_logic_has_no_function():
    """A bias output (VBIAS of esvio_clamp_bias) is a pin with its rails and no function."""
    for path in LIBERTY:
        found = {str(cell.args[0]).strip('"'): cell for cell in liberty.read(path).get_groups("cell")}
        pin = pins(found["esvio_clamp_bias"])["VBIAS"]
        assert str(pin["direction"]) == "output" and pin["function"] is None, path.stem
        assert str(pin["related_power_pin"]) == "VDD", path.stem


def test_function_written_only_where_there_is_one():
    library = liberty.Library("probe", "typ", "tt", 3.3, 25, {"VDD": 3.3, "VSS": 0.0}, [0.1], [0.01],
                              {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                               "slew_low": 20, "slew_high": 80})
    cell = liberty.CellData("probe_cell", 1.0, [("VDD", "VDD", "primary_power"), ("VSS", "VSS", "primary_ground")])
    cell.outputs = {"BIAS": liberty.OutputPin(""), "Y": liberty.OutputPin("0")}
    text = "\n".join(liberty._cell(cell, library))
    bias, y = text.split("pin (BIAS)")[1].split("pin (Y)")
    assert "function" not in bias
    assert 'function : "0";' in y
