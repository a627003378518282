# ---------------------------------------------------------------------------
# test_bias_inputs.py  a bias input of spec/cells.toml enters no function
# ---------------------------------------------------------------------------

import pytest

from esvio import logic, netlist, registry
from esvio.paths import ROOT


def moved_outputs(item: registry.Entry, circuit) -> list:
    """(bias input, output, input state) where the bias input at its other
    level sets an output to another defined value. A level at which the
    schematic fights or floats (the converter's VL at 0 V with UP at 0 V)
    lies outside operation and moves nothing."""
    operating = item.bias_levels()
    held = logic.evaluate(circuit, operating)
    found = []
    for pin, level in operating.items():
        try:
            other = logic.evaluate(circuit, operating | {pin: 1 - level})
        except logic.LogicError:
            continue
        for vector, row in held.table.items():
            for output, value in row.items():
                moved = other.table[vector][output]
                if value is not None and moved is not None and moved != value:
                    found.append((pin, output, vector))
    return found


@pytest.mark.parametrize("name", [name for name, item in registry.cells().items() if item.bias])
def test_bias_input_moves_no_output(name):
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
    assert moved_outputs(registry.entry(name), circuit) == []


def test_hold_as_bias_is_found():
    item = registry.Entry("esvio_level_up", "CORE", 36, ("VDD", "VDDL", "VSS"), bias={"HOLD": "VSS"})
    found = moved_outputs(item, netlist.read(ROOT / "cells" / "esvio_level_up.spice"))
    assert found == [("HOLD", "Y", (1,))]


def test_level_up_gives_hold_to_its_function():
    function = logic.evaluate(netlist.read(ROOT / "cells" / "esvio_level_up.spice"), {})
    assert "HOLD" in logic.support(function, "Y")
    assert logic.expression(function, "Y") == "(A & ~HOLD)"
