# ---------------------------------------------------------------------------
# test_char_bias.py  bias pin capacitance and level-shifter attributes
# ---------------------------------------------------------------------------

import pytest

from esvio.char import liberty, plan, run
from esvio.char.corners import Corner, judging
from esvio.char.settings import settings
from esvio.char.sim import Cell, bias_source, columns, deck
from esvio.logic import Function
from esvio.paths import ROOT

SPEC = settings()
TYP = Corner("typ_1v2", "tt", 3.3, 25, params={"vddio": 1.2})


def converter(domains=None, bias=None):
    return Cell("esvio_level_converter", ["UP", "VL", "Q", "QB", "VDD", "VDDIO", "VSS"], ["UP"], ["Q", "QB"],
                ["VDD", "VDDIO", "VSS"], ROOT / "converter.spice",
                domains if domains is not None else {"UP": "VDD", "Q": "VDDIO", "QB": "VDDIO"},
                bias if bias is not None else {"VL": "VDD"})


def follower():
    return Function(["UP"], ["Q", "QB"], {(0,): {"Q": 0, "QB": 1}, (1,): {"Q": 1, "QB": 0}})


def corner(vdd, vddio, name="c"):
    return Corner(name, "tt", vdd, 25, params={"vddio": vddio})


# Points and decks

def test_bias_points_move_the_pin_in_every_state():
    points = plan.bias_points(follower(), ["VL"], SPEC)
    assert [(pin, vector, rising) for pin, vector, rising, _ in points] == [
        ("VL", (0,), True), ("VL", (0,), False), ("VL", (1,), True), ("VL", (1,), False)]
    slew = SPEC["grid"]["slews_ns"][SPEC["pick"]["capacitance_slew"]] * 1e-9
    for _, vector, rising, point in points:
        assert point.moved == "VL" and point.slew == pytest.approx(slew)
        assert point.levels == {"UP": vector[0], "VL": 0 if rising else 1}
    assert len({point.name for *_, point in points}) == 4


def test_bias_source_held_unless_moved():
    cell = converter()
    timing = plan.timing_points(follower(), SPEC)[0][-1]
    assert bias_source(cell, TYP, timing, "VL") == [(0, 3.3), (1, 3.3)]
    _, _, _, rising = plan.bias_points(follower(), ["VL"], SPEC)[0]
    ramp = bias_source(cell, TYP, rising, "VL")
    assert ramp[0] == (0, 0.0) and ramp[-1][1] == pytest.approx(3.3)


def test_deck_drives_and_probes_the_bias_pin():
    cell = converter()
    points = [entry[-1] for entry in plan.bias_points(follower(), ["VL"], SPEC)]
    text = deck(cell, TYP, points, "", 2e-12, 4000)
    assert "vvl vl 0 pwl(" in text
    assert text.count("alter @vvl[pwl]") == len(points)
    assert columns(cell)[-1] == "i(vvl)" and "v(vl)" in columns(cell)
    assert all(f"wrdata {point.name}.txt {' '.join(columns(cell))}" in text for point in points)


def test_bias_on_ground_swings_to_its_domain():
    cell = converter(bias={"VL": "VSS"})
    assert cell.held(TYP, "VL") == 0.0
    assert cell.high(TYP, "VL") == pytest.approx(3.3)


# Capacitance from charge over swing

def test_capacitance_takes_the_largest_state_and_edge():
    first = run.input_pin("c", "VL", {"rise": [0.8e-15, 0.9e-15], "fall": [0.7e-15, 0.6e-15]}, "VDD")
    second = run.input_pin("c", "VL", {"rise": [0.9e-15, 0.8e-15], "fall": [0.6e-15, 0.7e-15]}, "VDD")
    for pin in (first, second):
        assert pin.rise_capacitance == pytest.approx(0.9e-3)
        assert pin.fall_capacitance == pytest.approx(0.7e-3)
        assert pin.capacitance == pytest.approx(0.9e-3)
    falling = run.input_pin("c", "VL", {"rise": [0.5e-15], "fall": [0.6e-15]}, "VDD")
    assert falling.capacitance == pytest.approx(0.6e-3)


@pytest.mark.parametrize("found", [None, {}, {"rise": [1e-15]}, {"rise": [1e-15], "fall": []}])
def test_capacitance_needs_both_edges(found):
    with pytest.raises(run.CharError, match="no run moved input VL both ways"):
        run.input_pin("c", "VL", found, "VDD")


def test_capacitance_of_no_charge_fails():
    with pytest.raises(run.CharError, match="draws no charge"):
        run.input_pin("c", "VL", {"rise": [0.0], "fall": [1e-15]}, "VDD")
    with pytest.raises(run.CharError, match="draws no charge"):
        run.input_pin("c", "VL", {"rise": [1e-15], "fall": [float("nan")]}, "VDD")
    assert run.input_pin("c", "VL", {"rise": [1e-21], "fall": [1e-21]}, "VDD").capacitance > 0


# Level-shifter attributes

def test_shifter_ranges_in_either_order():
    corners = [corner(3.3, 1.2), corner(3.0, 1.104), corner(3.3, 3.3)]
    for order in (corners, corners[::-1]):
        found = run.level_shifter(converter(), order)
        assert found.kind == "HL"
        assert found.input_range == (3.0, 3.3) and found.output_range == (1.104, 3.3)
        assert found.data == ("UP",) and found.main_rail == "VDD"


def test_shifter_type_from_every_corner():
    assert run.level_shifter(converter(), [corner(3.3, 3.3), corner(3.0, 3.3)]).kind == "LH"
    assert run.level_shifter(converter(), [corner(3.3, 1.2), corner(3.0, 3.3)]).kind == "HL_LH"
    assert run.level_shifter(converter(), [corner(3.0, 3.3), corner(3.3, 1.2)]).kind == "HL_LH"
    assert run.level_shifter(converter(), [corner(3.3, 3.29)]).kind == "HL"
    assert run.level_shifter(converter(), [corner(3.29, 3.3)]).kind == "LH"


@pytest.mark.parametrize("cell, corners, words", [
    (converter(), [corner(3.3, 3.3), corner(3.0, 3.0)], "equals VDD at every corner"),
    (converter(), [], "no sign-off configuration"),
    (converter({"UP": "VDD", "Q": "VDD", "QB": "VDD"}), [corner(3.3, 1.2)], "shifts no level"),
    (converter({"UP": "VDD", "Q": "VDDIO", "QB": "VDD"}), [corner(3.3, 1.2)], "outputs swing to VDD, VDDIO"),
])
def test_shifter_refusals(cell, corners, words):
    with pytest.raises(run.CharError, match=words):
        run.level_shifter(cell, corners)


def level_up():
    return Cell("esvio_level_up", ["A", "HOLD", "Y", "VDD", "VDDL", "VSS"], ["A", "HOLD"], ["Y"],
                ["VDD", "VDDL", "VSS"], ROOT / "level_up.spice", {"A": "VDDL", "HOLD": "VDD", "Y": "VDD"}, {})


def low_side(vdd, vddl):
    return Corner("c", "tt", vdd, 25, params={"vddl": vddl})


def test_input_on_the_output_supply_is_an_enable():
    found = run.level_shifter(level_up(), [low_side(3.3, 1.2), low_side(3.0, 1.08)])
    assert found.data == ("A",) and found.enable == ("HOLD",)
    assert found.kind == "LH" and found.input_range == (1.08, 1.2) and found.output_range == (3.0, 3.3)


def test_data_inputs_on_two_supplies_fail():
    cell = level_up()
    cell.domains["HOLD"] = "VDDIO"
    with pytest.raises(run.CharError, match="data inputs swing to VDDIO, VDDL"):
        run.level_shifter(cell, [Corner("c", "tt", 3.3, 25, params={"vddl": 1.2, "vddio": 1.8})])


def test_converter_has_no_enable():
    assert run.level_shifter(converter(), [corner(3.3, 1.2)]).enable == ()


def test_judging_reads_every_configuration(tmp_path):
    (tmp_path / "a.toml").write_text('[library]\ncells = ["x"]\n[[corner]]\nname = "one"\nprocess = "tt"\n'
                                     'vdd = 3.3\ntemp = 25\n')
    (tmp_path / "b.toml").write_text('[library]\ncells = ["x", "y"]\n[[corner]]\nname = "two"\nprocess = "ss"\n'
                                     'vdd = 3.0\ntemp = 125\n')
    (tmp_path / "c.toml").write_text('[library]\ncells = ["y"]\n[[corner]]\nname = "three"\nprocess = "tt"\n'
                                     'vdd = 3.3\ntemp = 25\n')
    assert [c.name for c in judging("x", tmp_path)] == ["one", "two"]
    assert judging("z", tmp_path) == []
    (tmp_path / "d.toml").write_text("[library\n")
    with pytest.raises(ValueError, match="not valid TOML"):
        judging("x", tmp_path)


def test_converter_is_judged_in_both_configurations():
    names = {c.name for c in judging("esvio_level_converter")}
    assert {"typ", "slow", "typ_1v2", "slow_3v3_hot"} <= names


# Liberty text

def cell_text(shifter):
    data = liberty.CellData("x", 1.0, [("VDD", "VDD", "primary_power"), ("VDDIO", "VDDIO", "primary_power"),
                                       ("VSS", "VSS", "primary_ground")], shifter=shifter)
    data.inputs["UP"] = liberty.InputPin(0.01, 0.01, 0.01)
    data.inputs["VL"] = liberty.InputPin(0.001, 0.0009, 0.001)
    data.outputs["Q"] = liberty.OutputPin("UP", power="VDDIO")
    library = liberty.Library("l", "c", "tt", 3.3, 25, {"VDD": 3.3, "VDDIO": 1.2, "VSS": 0}, [0.1], [0.01],
                              {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8})
    return "\n".join(liberty._cell(data, library))


def test_writer_marks_a_level_shifter():
    text = cell_text(liberty.Shifter("HL", (3.0, 3.3), (1.104, 3.3), ("UP",)))
    for line in ("is_level_shifter : true;", "level_shifter_type : HL;", "input_voltage_range (3, 3.3);",
                 "output_voltage_range (1.104, 3.3);", "std_cell_main_rail : true;", "level_shifter_data_pin : true;"):
        assert line in text
    assert text.count("level_shifter_data_pin") == 1
    assert text.count("std_cell_main_rail") == 1
    assert text.index("std_cell_main_rail") < text.index("pg_pin (VDDIO)")


def test_writer_marks_the_enable_pin():
    text = cell_text(liberty.Shifter("HL", (3.0, 3.3), (1.104, 3.3), ("UP",), enable=("VL",)))
    assert text.count("level_shifter_enable_pin : true;") == 1
    assert text.index("pin (VL)") < text.index("level_shifter_enable_pin")
    assert "level_shifter_enable_pin" not in cell_text(liberty.Shifter("HL", (3.0, 3.3), (1.104, 3.3), ("UP",)))


def test_writer_leaves_other_cells_plain():
    text = cell_text(None)
    assert "level_shifter" not in text and "voltage_range" not in text and "main_rail" not in text
    assert "capacitance : 0.001;" in text
