# ---------------------------------------------------------------------------
# test_view_functions.py  Verilog and Liberty functions against the schematics
# ---------------------------------------------------------------------------

import re
from itertools import product

import pytest

from esvio import logic, netlist, registry
from esvio.paths import ROOT

LIBERTY = ROOT / "liberty" / "esvio_typ.lib"


class ViewError(ValueError):
    pass


# Expressions of the views

def verilog_function(text: str, output: str) -> str:
    found = re.findall(rf"^\s*assign\s+{re.escape(output)}\s*=\s*([^;]+);", text, re.M)
    if len(found) != 1:
        raise ViewError(f"{len(found)} assignments of {output}")
    return found[0].replace("1'b0", "0").replace("1'b1", "1")


def liberty_function(text: str, cell: str, output: str) -> str:
    body = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{(.*?)^  \}}", text, re.M | re.S)
    if not body:
        raise ViewError(f"no cell {cell}")
    pin = re.search(rf"^\s*pin \({re.escape(output)}\) \{{(.*?)^    \}}", body[1], re.M | re.S)
    found = re.findall(r'^\s*function : "([^"]*)";', pin[1] if pin else "", re.M)
    if len(found) != 1:
        raise ViewError(f"{cell}: {len(found)} functions of {output}")
    return found[0]


def value(expression: str, levels: dict) -> int:
    """0 or 1 of a Verilog (~ & |) or Liberty (! & | * +) expression."""
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    if names - set(levels):
        raise ViewError(f"{expression} names {', '.join(sorted(names - set(levels)))}, no input of the cell")
    text = re.sub(r"[A-Za-z_]\w*", lambda word: str(levels[word[0]]), expression)
    text = text.replace("~", "!").replace("*", "&").replace("+", "|")
    if re.search(r"[^01!&|() ]", text):
        raise ViewError(f"cannot read {expression}")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {"__builtins__": {}}))


# Cells with logic and an output function

def cells_with_logic() -> list:
    return [name for name, item in registry.cells().items() if item.has_logic]


def driven(name: str) -> list:
    """The schematic's tables with each bias input also at its other level.
    A state in which the schematic fights (the converter's VL at 0 V with UP
    at 0 V) lies outside operation and gives no table; the operating state
    always gives one."""
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
    operating = registry.entry(name).bias_levels()
    tables = []
    for levels in product((0, 1), repeat=len(operating)):
        bias = dict(zip(operating, levels))
        try:
            tables.append((bias, logic.evaluate(circuit, bias)))
        except logic.LogicError:
            if bias == operating:
                raise
    return tables


def disagreements(name: str, function_of) -> list:
    """Input states where a view's function differs from the schematic. An
    output that floats or fights in the schematic is not judged."""
    found = []
    for bias, table in driven(name):
        for output in table.outputs:
            try:
                expression = function_of(output)
            except ViewError:
                if all(row[output] is None for row in table.table.values()):
                    continue
                raise
            for vector, row in table.table.items():
                levels = dict(zip(table.inputs, vector)) | bias
                if row[output] is not None and value(expression, levels) != row[output]:
                    found.append((output, levels))
    return found


@pytest.mark.parametrize("name", cells_with_logic())
def test_verilog_function_is_the_schematics(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    assert disagreements(name, lambda output: verilog_function(text, output)) == []


@pytest.mark.parametrize("name", cells_with_logic())
def test_liberty_function_is_the_schematics(name):
    text = LIBERTY.read_text()
    assert disagreements(name, lambda output: liberty_function(text, name, output)) == []


# Reader

def test_level_up_reads_as_and_not():
    for a, hold in product((0, 1), repeat=2):
        assert value("A & !HOLD", {"A": a, "HOLD": hold}) == (a and not hold)
        assert value("(A & ~HOLD)", {"A": a, "HOLD": hold}) == (a and not hold)
        assert value("A * !HOLD + 0", {"A": a, "HOLD": hold}) == (a and not hold)


def test_unknown_name_fails():
    with pytest.raises(ViewError):
        value("A & B", {"A": 1})


def test_garbled_expression_fails():
    with pytest.raises(ViewError):
        value("A ^ B", {"A": 1, "B": 0})


def test_two_assignments_fail():
    with pytest.raises(ViewError):
        verilog_function("assign Y = A;\nassign Y = B;\n", "Y")


def test_missing_cell_fails():
    with pytest.raises(ViewError):
        liberty_function("library (x) {\n}\n", "nokit_cell", "Y")


def test_a_dropped_input_is_found():
    assert disagreements("esvio_predriver", lambda output: "DOUT") != []
