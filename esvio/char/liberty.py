# ---------------------------------------------------------------------------
# liberty.py  Liberty writer, and reader through liberty-parser
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..generated import header

TEMPLATE_DELAY, TEMPLATE_ENERGY = "delay_7x7", "energy_7x7"


@dataclass
class Table:
    values: np.ndarray          # [slew][load], in ns or pJ


@dataclass
class Timing:
    related: str
    sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table


@dataclass
class OutputPin:
    function: str
    max_capacitance: float = 0.0
    timing: list = field(default_factory=list)
    power: str = "VDD"


@dataclass
class InputPin:
    rise_capacitance: float | None
    fall_capacitance: float | None
    capacitance: float | None
    power: str = "VDD"


@dataclass
class Shifter:
    kind: str                   # HL, LH or HL_LH
    input_range: tuple          # volts of the input side's supply, least and greatest
    output_range: tuple
    data: tuple                 # inputs that carry the shifted signal
    main_rail: str = "VDD"
    enable: tuple = ()          # inputs on the output's supply that gate the output


@dataclass
class CellData:
    name: str
    area: float
    supplies: list              # (port, voltage name, pg_type)
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)   # (when, nW)
    cell_leakage: float = 0.0
    dont_use: bool = False
    shifter: Shifter | None = None


@dataclass
class Library:
    name: str
    corner: str
    process: str
    voltage: float
    temperature: float
    voltages: dict              # voltage name -> volts
    slews: list                 # ns
    loads: list                 # pF
    thresholds: dict
    cells: list = field(default_factory=list)


def _n(value) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _row(values) -> str:
    return ", ".join(_n(v) for v in values)


def _table(kind, template, table: Table, library: Library, indent) -> list:
    pad = " " * indent
    rows = [f'{pad}    "{_row(row)}"' for row in table.values]
    return [f"{pad}{kind} ({template}) {{",
            f'{pad}  index_1 ("{_row(library.slews)}");',
            f'{pad}  index_2 ("{_row(library.loads)}");',
            f"{pad}  values ( \\",
            *[line + (", \\" if n < len(rows) - 1 else " \\") for n, line in enumerate(rows)],
            f"{pad}  );",
            f"{pad}}}"]


def write(library: Library, generator: str) -> str:
    t = library.thresholds
    delay, low, high = (round(100 * t[key]) for key in ("delay", "slew_low", "slew_high"))
    lines = [header(f"{library.name}.lib", generator, "the extracted netlists", "/*", "*/"),
             f"library ({library.name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_temperature : {_n(library.temperature)};",
             f"  nom_voltage : {_n(library.voltage)};",
             f"  operating_conditions ({library.corner}) {{",
             "    process : 1;",
             f"    temperature : {_n(library.temperature)};",
             f"    voltage : {_n(library.voltage)};",
             "  }",
             f"  default_operating_conditions : {library.corner};"]
    lines += [f"  voltage_map ({name}, {_n(volts)});" for name, volts in library.voltages.items()]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {delay};", f"  output_threshold_pct_{edge} : {delay};",
                  f"  slew_lower_threshold_pct_{edge} : {low};", f"  slew_upper_threshold_pct_{edge} : {high};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  default_max_transition : {_n(library.slews[-1])};"]
    for kind, name, first in (("lu_table_template", TEMPLATE_DELAY, "input_net_transition"),
                              ("power_lut_template", TEMPLATE_ENERGY, "input_transition_time")):
        lines += [f"  {kind} ({name}) {{",
                  f"    variable_1 : {first};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_row(library.slews)}");',
                  f'    index_2 ("{_row(library.loads)}");',
                  "  }"]
    for cell in library.cells:
        lines += _cell(cell, library)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _range(kind: str, span: tuple) -> str:
    return f"{kind}_voltage_range ({_n(span[0])}, {_n(span[1])});"


def _cell(cell: CellData, library: Library) -> list:
    ground = next((port for port, _, kind in cell.supplies if kind == "primary_ground"), None)
    shifter = cell.shifter
    lines = [f"  cell ({cell.name}) {{", f"    area : {_n(cell.area)};"]
    if cell.dont_use:
        lines.append("    dont_use : true;")
    if shifter:
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {shifter.kind};",
                  f"    {_range('input', shifter.input_range)}", f"    {_range('output', shifter.output_range)}"]
    lines.append(f"    cell_leakage_power : {_n(cell.cell_leakage)};")
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_n(value)};", "    }"]
    for port, voltage, kind in cell.supplies:
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {voltage};", f"      pg_type : {kind};"]
        if shifter and port == shifter.main_rail:
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")
    def related(pin):
        return [f"      related_power_pin : {pin.power};"] + \
               ([f"      related_ground_pin : {ground};"] if ground else [])

    for name, pin in cell.inputs.items():
        lines += [f"    pin ({name}) {{", "      direction : input;", *related(pin)]
        if shifter and name in shifter.data:
            lines += ["      level_shifter_data_pin : true;", f"      {_range('input', shifter.input_range)}"]
        if shifter and name in shifter.enable:
            lines.append("      level_shifter_enable_pin : true;")
        if pin.capacitance is not None:
            lines += [f"      capacitance : {_n(pin.capacitance)};",
                      f"      rise_capacitance : {_n(pin.rise_capacitance)};",
                      f"      fall_capacitance : {_n(pin.fall_capacitance)};"]
        lines.append("    }")
    for name, pin in cell.outputs.items():
        lines += [f"    pin ({name}) {{", "      direction : output;", *related(pin)]
        if pin.function:
            lines.append(f'      function : "{pin.function}";')
        if shifter:
            lines.append(f"      {_range('output', shifter.output_range)}")
        if pin.timing:
            lines.append(f"      max_capacitance : {_n(pin.max_capacitance)};")
        for arc in pin.timing:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(kind, TEMPLATE_DELAY, getattr(arc, kind), library, 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";']
            for kind in ("rise_power", "fall_power"):
                lines += _table(kind, TEMPLATE_ENERGY, getattr(arc, kind), library, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# Reading

class LibertyError(ValueError):
    pass


def read(path: Path):
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path} could not be parsed: {error}") from None


def cell_group(library, name: str):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise LibertyError(f"the Liberty has no cell {name}")


def table_value(group, kind: str, slew_index: int, load_index: int) -> float:
    found = group.get_groups(kind)
    if not found:
        raise LibertyError(f"no {kind} table")
    values = found[0].get_array("values")
    return float(values[slew_index][load_index])
