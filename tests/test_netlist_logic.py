# ---------------------------------------------------------------------------
# test_netlist_logic.py  schematic reader and switch-level function
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from esvio import logic, netlist

CASES = Path(__file__).parent / "cases" / "netlists"
CELLS = Path(__file__).parent.parent / "cells"


def read_text(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return netlist.read(path)


# Reader

def test_inverter_devices():
    circuit = netlist.read(CELLS / "esvio_inv_1.spice")
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    nmos, pmos = circuit.devices
    assert (nmos.model, nmos.length, nmos.width) == ("sg13_hv_nmos", pytest.approx(0.6e-6), pytest.approx(1.0e-6))
    assert (pmos.kind, pmos.length, pmos.width) == ("pmos", pytest.approx(0.5e-6), pytest.approx(2.5e-6))


def test_continuation_and_units():
    circuit = netlist.read(CASES / "continued.spice")
    assert circuit.devices[0].length == pytest.approx(0.6e-6)
    assert circuit.devices[1].length == pytest.approx(500e-9)


def test_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, words", [
    (".subckt c A Y\nXMN Y A VSS VSS sg13_hv_nmos l=0.6u w=1u\n", "no complete"),
    (".subckt c A Y\nXMN Y A VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n", "drain gate source bulk"),
    (".subckt c A Y\nXMN Y A VSS VSS nfet l=0.6u w=1u\n.ends c\n", "unknown device"),
    (".subckt c A Y\nXMN Y A VSS VSS sg13_hv_nmos w=1u\n.ends c\n", "has no l"),
    (".subckt c A Y\nXMN Y A VSS VSS sg13_hv_nmos l=0.6q w=1u\n.ends c\n", "unknown unit"),
    (".subckt c A Y\nXMN Y A VSS VSS sg13_hv_nmos l=zero w=1u\n.ends c\n", "not a number"),
    (".subckt c A Y\nR1 A Y 1k\n.ends c\n", "cannot read"),
    (".subckt c A A\n.ends c\n", "repeats a port"),
    (".subckt c A Y\n.ends d\n", "closes c"),
])
def test_garbled_schematic(tmp_path, text, words):
    with pytest.raises(netlist.NetlistError, match=words):
        read_text(tmp_path, text)


# Diodes

def test_antenna_diode():
    circuit = netlist.read(CELLS / "esvio_antenna.spice")
    assert circuit.devices == []
    diode, = circuit.diodes
    assert (diode.anode, diode.cathode, diode.model) == ("VSS", "A", "dantenna")
    assert diode.area == pytest.approx(1.80e-6 * 0.52e-6)
    assert logic.directions(circuit) == {"A": "input", "VDD": "power", "VSS": "ground"}


def test_diode_input_has_no_output():
    function = logic.evaluate(netlist.read(CELLS / "esvio_antenna.spice"))
    assert function.inputs == ["A"] and function.outputs == []
    assert function.table == {(0,): {}, (1,): {}}


@pytest.mark.parametrize("text, words", [
    (".subckt c A VSS\nXD1 VSS A dantenna w=0.5u\n.ends c\n", "XD1 has no l"),
    (".subckt c A VSS\nXD1 VSS A dantenna l=1u w=0.5u a=0.5p\n.ends c\n", "unknown parameters a"),
    (".subckt c A VSS\nXD1 VSS A dantenna l=1q w=0.5u\n.ends c\n", "unknown unit"),
    (".subckt c A VSS\nXD1 VSS A ndiode l=1u w=0.5u\n.ends c\n", "drain gate source bulk"),
    (".subckt c A VSS\nXD1 VSS A dantenna l=1u w=0.5u\nXD1 VSS A dantenna l=1u w=0.5u\n.ends c\n",
     "repeats a device name"),
])
def test_garbled_diode(tmp_path, text, words):
    with pytest.raises(netlist.NetlistError, match=words):
        read_text(tmp_path, text)


# Switch level

def test_inverter_function():
    function = logic.evaluate(netlist.read(CELLS / "esvio_inv_1.spice"))
    assert function.inputs == ["A"] and function.outputs == ["Y"]
    assert function.table == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert logic.expression(function, "Y") == "~A"


@pytest.mark.parametrize("cell, output, level", [("esvio_tiehi", "HI", 1), ("esvio_tielo", "LO", 0)])
def test_ties_settle_to_their_level(cell, output, level):
    function = logic.evaluate(netlist.read(CELLS / f"{cell}.spice"))
    assert function.inputs == [] and function.constant(output) == level


def test_nand2_function():
    function = logic.evaluate(netlist.read(CASES / "nand2.spice"))
    assert [function.table[v]["Y"] for v in [(0, 0), (0, 1), (1, 0), (1, 1)]] == [1, 1, 1, 0]
    assert logic.expression(function, "Y") == "(~A & ~B) | (~A & B) | (A & ~B)"


def test_two_driven_states_give_no_level():
    function = logic.evaluate(netlist.read(CASES / "latch.spice"))
    assert function.table[()] == {"Q": None, "QB": None}


def test_fighting_output_is_refused():
    with pytest.raises(logic.LogicError, match="no consistent state"):
        logic.evaluate(netlist.read(CASES / "fight.spice"))


def test_floating_output_has_no_expression(tmp_path):
    circuit = read_text(tmp_path, ".subckt c A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n")
    function = logic.evaluate(circuit)
    assert function.table == {(0,): {"Y": None}, (1,): {"Y": 0}}
    with pytest.raises(logic.LogicError, match="floats or fights"):
        logic.expression(function, "Y")


def test_port_without_device(tmp_path):
    circuit = read_text(tmp_path, ".subckt c A Y VDD VSS\nXMN Y Y VSS VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n")
    with pytest.raises(logic.LogicError, match="port A reaches no device"):
        logic.directions(circuit)


@pytest.mark.parametrize("text, directions", [
    # a gate input that a switch also passes on to another port
    (".subckt c A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos l=0.5u w=1u\nXMN Y A A VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n",
     {"A": "input", "Y": "output"}),
    # the same port with a channel to a supply drives, so it is an output
    (".subckt c A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos l=0.5u w=1u\nXMN A Y VSS VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n",
     {"A": "output", "Y": "output"}),
    # a channel to an inner net drives too
    (".subckt c A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos l=0.5u w=1u\nXMN N A A VSS sg13_hv_nmos l=0.6u w=1u\n"
     "XMN2 N Y VSS VSS sg13_hv_nmos l=0.6u w=1u\n.ends c\n", {"A": "output", "Y": "output"}),
])
def test_switch_passes_an_input_on(tmp_path, text, directions):
    assert logic.directions(read_text(tmp_path, text)) == directions | {"VDD": "power", "VSS": "ground"}


def test_drive_detector_vl_is_an_input():
    kinds = logic.directions(netlist.read(CELLS / "esvio_drive_detector.spice"))
    assert kinds["VL"] == "input" and kinds["VG4"] == "output"


# Supply domains and bias inputs

def test_level_converter_domains_and_bias():
    from esvio.char.run import domains
    circuit = netlist.read(CELLS / "esvio_level_converter.spice")
    function = logic.evaluate(circuit, {"VL": 1})
    assert function.inputs == ["UP"] and function.outputs == ["Q", "QB"]
    assert logic.expression(function, "Q") == "UP" and logic.expression(function, "QB") == "~UP"
    assert domains(circuit, ["UP", "Q", "QB"]) == {"UP": "VDD", "Q": "VDDIO", "QB": "VDDIO"}


def test_level_converter_without_bias_fights():
    # VL low with UP low: the holder and MN1 both drive Q
    with pytest.raises(logic.LogicError, match="no consistent state"):
        logic.evaluate(netlist.read(CELLS / "esvio_level_converter.spice"))


def test_bias_on_an_output_is_refused():
    with pytest.raises(logic.LogicError, match="no input"):
        logic.evaluate(netlist.read(CELLS / "esvio_level_converter.spice"), {"Q": 1})


# Inputs that bear on an output

def test_spare_gates_bear_on_their_own_outputs():
    function = logic.evaluate(netlist.read(CELLS / "esvio_spare.spice"))
    assert function.inputs == ["NAND_A", "NAND_B", "NOR_A", "NOR_B", "INV_A"]
    assert logic.support(function, "NAND_Y") == ["NAND_A", "NAND_B"]
    assert logic.support(function, "NOR_Y") == ["NOR_A", "NOR_B"]
    assert logic.support(function, "INV_Y") == ["INV_A"]
    assert logic.expression(function, "NAND_Y") == "(~NAND_A & ~NAND_B) | (~NAND_A & NAND_B) | (NAND_A & ~NAND_B)"
    assert logic.expression(function, "NOR_Y") == "(~NOR_A & ~NOR_B)"
    assert logic.expression(function, "INV_Y") == "~INV_A"


def test_input_that_bears_in_one_state_only():
    # A moves Y only with B and C both high, one vector pair in eight
    function = logic.evaluate(netlist.read(CASES / "nand3.spice"))
    assert logic.support(function, "Y") == ["A", "B", "C"]


def test_input_that_bears_on_nothing():
    function = logic.Function(["A", "B"], ["Y"], {(0, 0): {"Y": 1}, (0, 1): {"Y": 1},
                                                  (1, 0): {"Y": 0}, (1, 1): {"Y": 0}})
    assert logic.support(function, "Y") == ["A"]
    assert logic.expression(function, "Y") == "~A"


def test_support_of_unknown_output():
    function = logic.evaluate(netlist.read(CELLS / "esvio_inv_1.spice"))
    with pytest.raises(logic.LogicError, match="Z is no output"):
        logic.support(function, "Z")
