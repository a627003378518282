# ---------------------------------------------------------------------------
# run.py  esvio char: extract, simulate, measure, write Liberty
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import built, kit, logic, netlist, registry, template
from ..paths import ROOT
from . import liberty, measure, plan
from .corners import Corner, configuration, corners, judging
from .settings import CharError, settings
from .sim import Cell, run_batch

GENERATOR = "esvio char (esvio/char)"
SUPPLY_TYPES = {"VDD": "primary_power", "VDDIO": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}


# Extraction

def extract(config: Path, cells: list, out: Path) -> dict:
    """Run signoff extract; {cell: extracted netlist path}. Each must exist and hold its subcircuit."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CharError("the signoff command is not on PATH")
    done = subprocess.run([signoff, "extract", str(config), *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharError(f"signoff extract failed ({done.returncode}): {done.stdout[-800:]}{done.stderr[-800:]}")
    return {cell: checked_netlist(out / f"{cell}.spice", cell) for cell in cells}


def checked_netlist(path: Path, cell: str) -> Path:
    if not path.is_file():
        raise CharError(f"no extracted netlist {path}")
    text = path.read_text(errors="replace")
    head = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not head or not re.search(rf"^\.ends\b", text[head.end():], re.M | re.I):
        raise CharError(f"{path} holds no complete subcircuit {cell}")
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped and not re.match(r"(?i)^([*+.xmcr]|$)", stripped):
            raise CharError(f"{path}:{number}: cannot read '{stripped[:60]}'")
    return path


# Planning and running

def batches(points: list, size: int) -> list:
    return [points[start:start + size] for start in range(0, len(points), size)]


def characterise(config: Path, corner_names: list, jobs: int, out: Path, update: bool = False,
                 progress=print) -> dict:
    """{corner name: Library} of one configuration."""
    libraries = characterise_many([(config, corner_names)], jobs, out, progress)
    return {library.corner: library for library in libraries}


def characterise_many(pairs: list, jobs: int, out: Path, progress=print) -> list:
    """Libraries of several configurations, [(configuration, corner names)], in one set of runs:
    a cell's runs at corners that differ in no voltage of the cell are shared, in one
    configuration and across them."""
    spec = settings()
    chosen, listed, nets, names = [], {}, {}, []
    for config, corner_names in pairs:
        prefix = Path(config).stem
        found = configuration(config)
        listed[prefix] = found["cells"]
        for corner in corners(config, corner_names):
            chosen.append(replace(corner, name=f"{prefix}_{corner.name}"))
            listed[chosen[-1].name] = found["cells"]
        fresh = [name for name in found["cells"] if name not in nets]
        if fresh:
            nets |= extract(config, fresh, ROOT / "build" / "extracted")
        names += fresh
    original = {f"{Path(config).stem}_{name}": name for config, corner_names in pairs for name in corner_names}

    cells, functions, analog = {}, {}, {}
    for name in names:
        schematic = netlist.read(ROOT / "cells" / f"{name}.spice")
        item = registry.entry(name)
        held = dict(item.bias)
        try:
            function = (logic.evaluate(schematic, item.bias_levels())
                        if schematic.devices or schematic.diodes else logic.Function([], [], {(): {}}))
        except logic.LogicError:
            # A cell that names a bench for its logic may hold no switch-level
            # function (a bias stack); its outputs go to Liberty without one.
            if item.has_logic:
                raise
            function = logic.Function([], [], {(): {}})
            outputs = [port for port, kind in logic.directions(schematic).items() if kind == "output"]
            analog[name] = domains(schematic, outputs)
        supplies = [p for p in schematic.ports if p in SUPPLY_TYPES]
        ports = _ports(nets[name], name)
        if ports != schematic.ports:
            raise CharError(f"{nets[name]} has ports {ports}, the schematic {schematic.ports}")
        cells[name] = Cell(name, ports, function.inputs, function.outputs, supplies, nets[name],
                           domains(schematic, function.inputs + function.outputs), held)
        functions[name] = function
    shifters = {name: level_shifter(cells[name], judging(name)) for name in names
                if registry.entry(name).role == "level_shifter"}
    options, step, steps = spec["run"]["options"], spec["run"]["max_step_ps"] * 1e-12, spec["run"]["run_steps"]

    def run_all(work):
        """{(cell, corner, point): Waves}, one ngspice process per batch, one per core at a time."""
        waves, left = {}, {}
        for name, corner, _, _ in work:
            left[name, corner.name] = left.get((name, corner.name), 0) + 1

        def one(item):
            name, corner, batch, folder = item
            return name, corner, len(batch), run_batch(cells[name], corner, batch, folder, options, step, steps,
                                                       spec["run"]["sweep_hz"])

        counted = {}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for name, corner, size, result in pool.map(one, work):
                waves.update({(name, corner.name, key): value for key, value in result.items()})
                counted[name, corner.name] = counted.get((name, corner.name), 0) + size
                left[name, corner.name] -= 1
                if left[name, corner.name] == 0:
                    progress(f"esvio char: {name} at {corner.name}: {counted[name, corner.name]} runs done")
        return waves

    # probes: the slowest point of each arc, in a long run, sets how long every run lasts
    # a cell's runs depend only on the corner's process, temperature and the
    # voltages of its own ports, so corners that differ in nothing else share them
    owner = {}
    for corner in chosen:
        for name in listed[corner.name]:
            key = (name, same_runs(cells[name], corner))
            owner.setdefault(key, corner)
    runs_of = {(name, corner.name): owner[name, same_runs(cells[name], corner)].name
               for corner in chosen for name in listed[corner.name]}
    for (name, corner_name), source in runs_of.items():
        if source != corner_name:
            progress(f"esvio char: {name} at {corner_name}: the runs of {source}, which differs in no voltage of the cell")

    probes, work = {}, []
    for corner in chosen:
        for name in listed[corner.name]:
            if runs_of[name, corner.name] != corner.name:
                continue
            found = plan.probe_points(functions[name], spec)
            probes[name, corner.name] = found
            if found:
                work.append((name, corner, [point for *_, point in found],
                             out / "runs" / corner.name / name / "probe"))
    probed = run_all(work) if work else {}
    settle = {}
    for (name, corner_name), found in probes.items():
        corner = next(c for c in chosen if c.name == corner_name)
        late = 0.0
        for arc, side, rising, point in found:
            output = arc.pin
            w = probed[name, corner_name, point.name]
            rails = (0.0, cells[name].high(corner, output))
            late = max(late, measure.settling(w, f"v({output.lower()})", rails, spec["run"]["settle_share"],
                                              point.start + point.ramp))
        settle[name, corner_name] = spec["run"]["probe_factor"] * late

    # work list
    work = []
    planned = {}
    for corner in chosen:
        for name in listed[corner.name]:
            if runs_of[name, corner.name] != corner.name:
                continue
            timing = plan.timing_points(functions[name], spec, settle.get((name, corner.name), 0.0))
            rests = plan.rest_points(functions[name], spec) if cells[name].supplies else []
            biased = plan.bias_points(functions[name], list(cells[name].bias), spec)
            swept = plan.sweep_points(functions[name], plan.quiet_inputs(functions[name]), spec)
            planned[name, corner.name] = (timing, rests, biased, swept)
            points = [entry[-1] for entry in timing + rests + biased + swept]
            for index, batch in enumerate(batches(points, spec["run"]["points_per_batch"])):
                folder = out / "runs" / corner.name / name / f"batch{index:03d}"
                work.append((name, corner, batch, folder))
    waves = run_all(work)

    libraries = []
    for corner in chosen:
        own = {name: cells[name] for name in listed[corner.name]}
        library = liberty.Library(
            corner.name, original[corner.name], corner.process, corner.vdd, corner.temp,
            {port: corner.supply(port) for port in _supply_names(own)},
            spec["grid"]["slews_ns"], spec["grid"]["loads_pf"], spec["thresholds"])
        for name in listed[corner.name]:
            source = runs_of[name, corner.name]
            timing, rests, biased, swept = planned[name, source]
            data = assemble(cells[name], functions[name], corner, spec, timing, rests,
                            lambda key, n=name, c=source: waves[n, c, key], biased, swept)
            data.shifter = shifters.get(name)
            for pin, power in analog.get(name, {}).items():
                data.outputs[pin] = liberty.OutputPin("", power=power)
            library.cells.append(data)
        libraries.append(library)
    return libraries


def same_runs(cell: Cell, corner: Corner) -> tuple:
    """What a cell's runs at a corner depend on."""
    volts = tuple(sorted((port, corner.supply(port)) for port in cell.supplies))
    held = tuple(sorted((port, corner.supply(supply)) for port, supply in cell.bias.items()))
    return (corner.process, corner.temp, corner.res, corner.cap, volts, held)


def domains(circuit, pins) -> dict:
    """Signal pin -> supply: an output is pulled up from it through PMOS channels,
    an input gates a PMOS on it (VDD where it gates none)."""
    found = {}
    for pin in pins:
        gated = [d.source for d in circuit.devices if d.kind == "pmos" and d.gate == pin and d.source in SUPPLY_TYPES]
        if gated:
            found[pin] = gated[0]
            continue
        seen, queue = {pin}, [pin]
        while queue and pin not in found:
            net = queue.pop()
            for d in circuit.devices:
                if d.kind != "pmos" or net not in (d.drain, d.source):
                    continue
                other = d.source if net == d.drain else d.drain
                if SUPPLY_TYPES.get(other) == "primary_power":
                    found[pin] = other
                    break
                if other not in seen:
                    seen.add(other)
                    queue.append(other)
        found.setdefault(pin, "VDD")
    return found


def _ports(path: Path, cell: str) -> list:
    text = path.read_text(errors="replace")
    head = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    return head.group(1).split()


def level_shifter(cell: Cell, judged: list) -> liberty.Shifter:
    """Level-shifter attributes from the cell's domains and every corner that judges it."""
    sides = {}
    rails = sorted({cell.domains.get(pin, "VDD") for pin in cell.outputs})
    if len(rails) != 1:
        raise CharError(f"{cell.name}: its outputs swing to {', '.join(rails) or 'no supply'}, not to one supply")
    sides["output"] = rails[0]

    # Inputs on the output's supply enable the shift (HOLD of esvio_level_up)
    data = [pin for pin in cell.inputs if cell.domains.get(pin, "VDD") != sides["output"]]
    enable = [pin for pin in cell.inputs if pin not in data]
    if not data:
        raise CharError(f"{cell.name}: inputs and outputs both swing to {sides['output']}, so it shifts no level")
    rails = sorted({cell.domains.get(pin, "VDD") for pin in data})
    if len(rails) != 1:
        raise CharError(f"{cell.name}: its data inputs swing to {', '.join(rails)}, not to one supply")
    sides["input"] = rails[0]
    if not judged:
        raise CharError(f"{cell.name}: no sign-off configuration gives it a corner")
    pairs = [(corner.supply(sides["input"]), corner.supply(sides["output"])) for corner in judged]
    if all(into == out for into, out in pairs):
        raise CharError(f"{cell.name}: {sides['output']} equals {sides['input']} at every corner")
    kind = ("HL" if all(out <= into for into, out in pairs) else
            "LH" if all(out >= into for into, out in pairs) else "HL_LH")
    inputs, outputs = [into for into, _ in pairs], [out for _, out in pairs]
    return liberty.Shifter(kind, (min(inputs), max(inputs)), (min(outputs), max(outputs)),
                           tuple(data), enable=tuple(enable))


def _supply_names(cells) -> list:
    names = []
    for cell in cells.values():
        names += [p for p in cell.supplies if p not in names]
    return sorted(names, key=lambda p: (p == "VSS", p))


# Measurement into Liberty data

def assemble(cell: Cell, function, corner: Corner, spec: dict, timing: list, rests: list, waves_of,
             biased: list = (), swept: list = ()) -> liberty.CellData:
    thresholds = measure.Thresholds(**spec["thresholds"])
    data = liberty.CellData(cell.name, registry.area(cell.name, template.load()),
                            [(p, p, SUPPLY_TYPES[p]) for p in cell.supplies],
                            dont_use=not registry.entry(cell.name).has_logic)

    # leakage
    # The energy tables take only the supplies' part. Liberty takes the inputs'
    # too, because a diode on an input draws its reverse current from the driver.
    leak, static = {}, {}
    floor = spec["run"]["current_floor_a"]
    for vector, point in rests:
        w = waves_of(point.name)
        supplies = [(p, corner.supply(p)) for p in cell.supplies]
        inputs = [(pin, level * cell.high(corner, pin)) for pin, level in zip(function.inputs, vector)]
        power = {port: -volts * amperes for port, volts in supplies + inputs
                 if abs(amperes := w[f"i(v{port.lower()})"][-1]) >= floor}
        leak[vector] = sum(power.get(port, 0.0) for port, _ in supplies)
        static[vector] = sum(power.values())
    if static:
        data.cell_leakage = float(np.mean(list(static.values()))) * 1e9
        if function.inputs:
            data.leakage = [(plan.when(function, vector), watts * 1e9) for vector, watts in static.items()]

    # timing and energy
    shape = (len(spec["grid"]["slews_ns"]), len(spec["grid"]["loads_pf"]))
    results = {}
    charges = {}
    for arc, side, rising, si, li, point in timing:
        w = waves_of(point.name)
        out_rising = plan.output_edge(function, arc, side, rising)
        high_in, high_out = cell.high(corner, arc.related), cell.high(corner, arc.pin)
        edge = measure.edge_timing(w, f"v({arc.related.lower()})", f"v({arc.pin.lower()})", rising, out_rising,
                                   (0.0, high_out), thresholds, spec["run"]["settle_share"], (0.0, high_in))
        supplied = sum(measure.charge(w, f"i(v{p.lower()})") * corner.supply(p) for p in cell.supplies)
        rest_level = leak.get(_after(function, dict(side) | {arc.related: 1 if rising else 0}), 0.0)
        energy = supplied - rest_level * (w.time[-1] - w.time[0])
        if out_rising:
            energy -= point.loads[arc.pin] * high_out ** 2
        key = (arc, "rise" if out_rising else "fall", si, li)
        results.setdefault(key, {})[side] = (edge["delay"], edge["slew"], energy)
        if si == spec["pick"]["capacitance_slew"] and li == spec["pick"]["capacitance_load"]:
            pin_charge = measure.charge(w, f"i(v{arc.related.lower()})")
            charges.setdefault(arc.related, {}).setdefault("rise" if rising else "fall", []).append(
                abs(pin_charge) / high_in)

    # quiet inputs: small-signal capacitance over the swing, the same for both edges
    for pin, _, point in swept:
        w = waves_of(point.name)
        average = float(np.trapezoid(w["capacitance"], w.time)) / cell.high(corner, pin)
        for edge in ("rise", "fall"):
            charges.setdefault(pin, {}).setdefault(edge, []).append(average)

    for pin in function.inputs:
        data.inputs[pin] = input_pin(cell.name, pin, charges.get(pin), cell.domains.get(pin, "VDD"))

    # bias pins: moved across their swing in every input state, as the other inputs are
    held_charges = {}
    for pin, _, rising, point in biased:
        moved = measure.charge(waves_of(point.name), f"i(v{pin.lower()})")
        held_charges.setdefault(pin, {}).setdefault("rise" if rising else "fall", []).append(
            abs(moved) / cell.high(corner, pin))
    for pin, supply in cell.bias.items():
        power = supply if SUPPLY_TYPES.get(supply) == "primary_power" else cell.domains.get(pin, "VDD")
        data.inputs[pin] = input_pin(cell.name, pin, held_charges.get(pin), power)

    for output in function.outputs:
        pin = liberty.OutputPin(_liberty_function(function, output), spec["grid"]["loads_pf"][-1],
                                power=cell.domains.get(output, "VDD"))
        for arc in plan.arcs(function):
            if arc.pin != output:
                continue
            tables = {}
            for edge in ("rise", "fall"):
                delay, slew, energy = (np.zeros(shape) for _ in range(3))
                for si in range(shape[0]):
                    for li in range(shape[1]):
                        sides = results[arc, edge, si, li]
                        slowest = measure.worst({s: v[0] for s, v in sides.items()})[0]
                        delay[si, li], slew[si, li], energy[si, li] = sides[slowest]
                tables[edge] = (delay * 1e9, slew * 1e9, energy * 1e12)
            pin.timing.append(liberty.Timing(
                arc.related, arc.sense,
                liberty.Table(tables["rise"][0]), liberty.Table(tables["rise"][1]),
                liberty.Table(tables["fall"][0]), liberty.Table(tables["fall"][1]),
                liberty.Table(tables["rise"][2]), liberty.Table(tables["fall"][2])))
        data.outputs[output] = pin
    return data


def input_pin(cell: str, pin: str, found: dict | None, power: str) -> liberty.InputPin:
    """Capacitance in pF from charge over swing in F: the largest of each edge, and the larger edge."""
    if not found or not found.get("rise") or not found.get("fall"):
        raise CharError(f"{cell}: no run moved input {pin} both ways, so its capacitance is unknown")
    rise, fall = max(found["rise"]) * 1e12, max(found["fall"]) * 1e12
    if not (rise > 0 and fall > 0):
        raise CharError(f"{cell}: input {pin} draws no charge over its swing ({rise:.4g} pF rising, "
                        f"{fall:.4g} pF falling)")
    return liberty.InputPin(rise, fall, measure.worst({"rise": rise, "fall": fall})[1], power)


def _after(function, levels):
    return tuple(levels[name] for name in function.inputs)


def _liberty_function(function, output) -> str:
    constant = function.constant(output)
    if constant is not None:
        return str(constant)
    return logic.expression(function, output).replace("~", "!").replace("1'b", "")


# Command

def ready(corner_names: list | None, config: Path, jobs: int) -> list:
    """Corners to run (None: every corner of the configuration), once all that
    the first run needs is found."""
    if jobs < 1:
        raise CharError(f"--jobs must be 1 or more, not {jobs}")
    names = list(configuration(config)["corners"]) if corner_names is None else corner_names
    if not names:
        raise CharError(f"no corner to run; {config} has none" if corner_names is None else "--corners names no corner")
    corners(config, names)
    settings()
    kit.models()
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise CharError(f"the {tool} command is not on PATH")
    absent = built.missing(config)
    if absent:
        raise CharError(absent)
    return names


def write_together(files: dict) -> None:
    """Write each file beside its target, then rename them all over their targets."""
    parts = {path: path.with_name(f".{path.name}.part") for path in files}

    # an interrupt or a full disk leaves every old file whole, and no part behind
    try:
        for path, part in parts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            part.write_text(files[path])
        for path, part in parts.items():
            os.replace(part, path)
    finally:
        for part in parts.values():
            part.unlink(missing_ok=True)


def main(corner_names: list | None, configs, jobs: int, update: bool) -> int:
    """Characterise one configuration, or several in one set of runs."""
    configs = [Path(configs)] if isinstance(configs, (str, Path)) else [Path(c) for c in configs]
    out = ROOT / "build" / "char"
    try:
        if corner_names is not None and len(configs) > 1:
            raise CharError("--corners takes one --config")
        pairs = [(config, ready(corner_names, config, jobs)) for config in configs]
        libraries = characterise_many(pairs, jobs, out)
        texts = {library.name: liberty.write(library, GENERATOR) for library in libraries}
    except (CharError, measure.MeasureError, netlist.NetlistError, logic.LogicError, ValueError, RuntimeError) as error:
        print(f"esvio char: {error}", file=sys.stderr)
        return 1
    folder = ROOT / "build" / "liberty"
    files = {folder / f"{name}.lib": text for name, text in texts.items()}
    if update:
        files |= {ROOT / "liberty" / f"{name}.lib": text for name, text in texts.items()}
    write_together(files)
    print(f"esvio char: wrote {', '.join(f'build/liberty/{n}.lib' for n in texts)}")

    # Verilog delays from the typical Liberty just written
    typical = folder / "esvio_typ.lib"
    if "esvio_typ" in texts:
        from ..build import verilog_delays, verilog_text
        parsed, source = verilog_delays(typical)
        models = {}
        for name in dict.fromkeys(name for config in configs for name in configuration(config)["cells"]):
            text = verilog_text(name, parsed, source)
            models[ROOT / "build" / "verilog" / f"{name}.v"] = text
            if update:
                models[ROOT / "verilog" / f"{name}.v"] = text
        write_together(models)
        print("esvio char: wrote build/verilog with delays from build/liberty/esvio_typ.lib")
    return 0
