# ---------------------------------------------------------------------------
# sim.py  batched ngspice runs of characterisation points
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from .corners import Corner
from .measure import MeasureError, read_operating_point, read_small_signal, read_wrdata


class SimulationError(RuntimeError):
    pass


@dataclass
class Point:
    """One transient run of a cell: inputs held or moved, outputs loaded."""
    name: str
    levels: dict                 # input -> 0 or 1 before the edge
    moved: str | None = None     # the input that switches, if any
    slew: float = 0.0            # s, between the slew thresholds
    loads: dict = field(default_factory=dict)   # output -> F
    ramp: float = 0.0            # s, rail to rail
    start: float = 0.0           # s, start of the ramp
    stop: float = 0.0            # s, end of the run
    sweep: tuple = ()            # shares of the moved input's swing for small-signal runs


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    supplies: list
    netlist: Path
    domains: dict = field(default_factory=dict)     # signal pin -> the supply it swings to
    bias: dict = field(default_factory=dict)        # pin held at a supply -> that supply

    def high(self, corner: Corner, pin: str) -> float:
        held = self.bias.get(pin)
        if held is not None and held != "VSS":
            return corner.supply(held)
        return corner.supply(self.domains.get(pin, "VDD"))

    def held(self, corner: Corner, pin: str) -> float:
        """Volts on a bias pin in operation."""
        return corner.supply(self.bias[pin])


def node(port: str) -> str:
    return port.lower()


def spiceinit() -> str:
    folder = kit.path("libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run_deck(text: str) -> tuple:
    """ngspice -b on one deck in a folder of its own, single-threaded: the
    finished process and the values of its 'name = value' lines."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/bin:/usr/local/bin:/bin"})
    return done, dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))


def pwl(points) -> str:
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def source_points(point: Point, pin: str, low: float, high: float) -> list:
    level = point.levels[pin]
    first = high if level else low
    if pin != point.moved or point.sweep:
        return [(0, first), (1, first)]
    last = low if level else high
    return [(0, first), (point.start, first), (point.start + point.ramp, last), (point.start + point.ramp + 1, last)]


def bias_source(cell: Cell, corner: Corner, point: Point, pin: str) -> list:
    """A bias pin stays at its supply unless the point moves it across its swing."""
    if pin not in point.levels:
        volts = cell.held(corner, pin)
        return [(0, volts), (1, volts)]
    return source_points(point, pin, 0.0, cell.high(corner, pin))


def deck(cell: Cell, corner: Corner, points: list, options: str, max_step: float, steps: int,
         sweep_hz: float = 1e6, first_step: float | None = None) -> str:
    rails = {port: corner.supply(port) for port in cell.supplies}
    lines = [f"* esvio char {cell.name} {corner.name}, {len(points)} points", *corner.models(),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f'.include "{cell.netlist.resolve()}"',
             f"xdut {' '.join(node(p) for p in cell.ports)} {cell.name}"]
    lines += [f"v{node(p)} {node(p)} 0 {volts:.9g}" for p, volts in rails.items()]
    first = points[0]
    for pin in cell.inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl(source_points(first, pin, 0.0, cell.high(corner, pin)))})")
    for pin in cell.bias:
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pwl(bias_source(cell, corner, first, pin))})")
    for pin in cell.outputs:
        lines.append(f"c{node(pin)} {node(pin)} 0 1f")
    lines += [f".option {options}", ".control", "set wr_singlescale", "set wr_vecnames"]
    probes = " ".join(columns(cell))
    for point in points:
        for pin in cell.inputs:
            lines.append(f"alter @v{node(pin)}[pwl] = [ {pwl(source_points(point, pin, 0.0, cell.high(corner, pin)))} ]")
        for pin in cell.bias:
            lines.append(f"alter @v{node(pin)}[pwl] = [ {pwl(bias_source(cell, corner, point, pin))} ]")
        for pin in cell.outputs:
            lines.append(f"alter c{node(pin)} = {point.loads.get(pin, 1e-15):.9g}")
        if point.moved is None:
            lines += ["op", f"wrdata {point.name}.txt {probes}", "destroy all"]
            continue
        if point.sweep:
            lines += sweep_lines(cell, corner, point, sweep_hz)
            continue
        step = max(max_step, point.stop / steps)
        lines += [f"tran {first_step or max_step / 10:.6g} {point.stop:.12g} 0 {step:.6g}",
                  f"wrdata {point.name}.txt {probes}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_lines(cell: Cell, corner: Corner, point: Point, hz: float) -> list:
    """Small-signal capacitance of the moved input at each level of the sweep, one file each."""
    source = f"v{node(point.moved)}"
    high = cell.high(corner, point.moved)
    lines = [f"alter @{source}[acmag] = 1"]
    for index, share in enumerate(point.sweep):
        volts = share * high
        lines += [f"alter @{source}[pwl] = [ 0 {volts:.9g} 1 {volts:.9g} ]",
                  f"ac lin 1 {hz:.9g} {hz:.9g}",
                  f"let capacitance = imag(-i({source})) / (2 * pi * frequency)",
                  f"wrdata {point.name}_{index}.txt capacitance", "destroy all"]
    return lines + [f"alter @{source}[acmag] = 0"]


def columns(cell: Cell) -> list:
    held = list(cell.bias)
    return [*(f"v({node(p)})" for p in cell.inputs + cell.outputs + held),
            *(f"i(v{node(p)})" for p in cell.supplies + cell.inputs + held)]


def run_batch(cell: Cell, corner: Corner, points: list, folder: Path, options: str, max_step: float,
              steps: int, sweep_hz: float = 1e6) -> dict:
    """Run one ngspice process on the points; {point name: Waves}.

    A transient that ngspice gives up on (timestep too small) writes a short
    table. Those points run once more in their own process, starting with a
    step ten times smaller; a point that fails again stops the batch."""
    found, failed = _run_points(cell, corner, points, folder, options, max_step, steps, sweep_hz, None)
    if failed:
        again = [point for point in points if point.name in failed]
        more, still = _run_points(cell, corner, again, folder / "retry", options, max_step, steps, sweep_hz,
                                  max_step / 100)
        if still:
            raise SimulationError(next(iter(still.values())))
        found.update(more)
    return found


def _run_points(cell, corner, points, folder, options, max_step, steps, sweep_hz, first_step):
    """({point name: Waves}, {point name: error} for transients that stopped short)."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "batch.sp").write_text(deck(cell, corner, points, options, max_step, steps, sweep_hz, first_step))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {done.returncode}; see {folder / 'ngspice.log'}")
    found, failed = {}, {}
    for point in points:
        reader = read_operating_point if point.moved is None else read_wrdata
        transient = point.moved is not None and not point.sweep
        try:
            if point.sweep:
                waves = read_sweep(folder, point, cell.high(corner, point.moved))
            else:
                waves = reader(folder / f"{point.name}.txt", columns(cell))
        except MeasureError as error:
            message = f"{cell.name} {corner.name}: {error}; see {folder / 'ngspice.log'}"
            if transient and "aborted" in (folder / "ngspice.log").read_text(errors="replace"):
                failed[point.name] = message
                continue
            raise SimulationError(message) from None
        if transient and waves.time[-1] < point.stop * 0.9999:
            message = (f"{cell.name} {corner.name}: run {point.name} stopped at "
                       f"{waves.time[-1] * 1e9:.4g} ns of {point.stop * 1e9:.4g} ns")
            if "aborted" in (folder / "ngspice.log").read_text(errors="replace"):
                failed[point.name] = message
                continue
            raise SimulationError(message)
        found[point.name] = waves
    return found, failed


def read_sweep(folder: Path, point: Point, high: float):
    """The sweep's capacitance in F against the moved input's volts, as Waves with time as volts."""
    from .measure import Waves
    volts = np.array([share * high for share in point.sweep])
    values = np.array([read_small_signal(folder / f"{point.name}_{index}.txt", "capacitance")
                       for index in range(len(point.sweep))])
    return Waves(volts, {"capacitance": values}, f"{point.name}_*.txt")
