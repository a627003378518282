# ---------------------------------------------------------------------------
# gating_mixed.py  gating row with hv models at sf and lv at ss
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gating
from waveform import BenchError, readings, table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gating.sp"
CONFIG = ROOT / "signoff" / "control.toml"
LIMITS = ROOT / "signoff" / "control.limits.toml"
FOLDER = ROOT / "build" / "gating_mixed"
EXTRACTED = ROOT / "build" / "extracted"
ROW = "gating_settle"
FIGURE = "settle_error_share"
KIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice"

# Conditions

HV_SECTION   = "mos_sf"
LV_SECTION   = "mos_ss"
VDD          = 3.3
VDDL         = 1.08
TEMPERATURES = (-40, 125)

# Lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to find definition|could not find|unknown model type|no such command|unable to open|"
                   r"undefined parameter|can't evaluate", re.I | re.M)


# Inputs

def limit(path: Path = LIMITS) -> float:
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the rows of {path}: {error}") from None
    found = [row.get("max") for row in rows if row.get("name") == ROW]
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise BenchError(f"{path} gives no single max for the row {ROW}")
    return float(found[0])


def cells(path: Path = CONFIG) -> list:
    try:
        return list(tomllib.loads(path.read_text())["library"]["cells"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the cells of {path}: {error}") from None


def extracted(path: Path = CONFIG, folder: Path = EXTRACTED) -> list:
    """The netlists that signoff extract wrote for the configuration's cells."""
    files = [folder / f"{cell}.spice" for cell in cells(path)]
    for file in files:
        if not file.is_file():
            raise BenchError(f"no extracted netlist {file}; run signoff extract {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return files


def schematics(path: Path = CONFIG) -> list:
    try:
        library = tomllib.loads(path.read_text())["library"]
        files = [ROOT / library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the cells of {path}: {error}") from None
    for file in files:
        if not file.is_file():
            raise BenchError(f"the schematic {file} does not exist")
    return files


def kit(pdk_root: str | None) -> Path:
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT
    for name in ("models/cornerMOShv.lib", "models/cornerMOSlv.lib", "osdi/psp103.osdi"):
        if not (folder / name).is_file():
            raise BenchError(f"the kit file {folder / name} does not exist")
    return folder


def section(library: Path, name: str) -> str:
    """The line that loads one section of a corner library, once the section is known to exist."""
    if not re.search(rf"(?im)^\.lib\s+{re.escape(name)}\s*$", library.read_text(errors="replace")):
        raise BenchError(f"{library} has no section {name}")
    return f".lib {library} {name}"


# Runs

def deck(models: Path, hv: str, lv: str, temperature: float, cells: list, source: Path = DECK) -> str:
    lines = source.read_text().split("\n")
    header = [section(models / "models" / "cornerMOShv.lib", hv), section(models / "models" / "cornerMOSlv.lib", lv),
              f".temp {temperature}", f".param vdd={VDD} vddl={VDDL} vddio={VDD}", *(f".include {cell}" for cell in cells)]
    return "\n".join([lines[0], *header, *lines[1:]])


def spiceinit(models: Path) -> str:
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi")))]) + "\n"


def simulate(folder: Path, text: str, init: str) -> float:
    """settle_error_share of one run; any ngspice error is a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / gating.DATA, folder / "run.log"):
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        raise BenchError(f"ngspice failed in {folder}: " + (found[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"))
    half = readings(log, [gating.HALF])[gating.HALF]
    columns = table(folder / gating.DATA, [*gating.SUPPLIES, *gating.INPUTS, *gating.OUTPUTS])
    return gating.figures(columns, half)[FIGURE]


def failures(figures: dict, bar: float) -> list:
    """Temperatures whose figure is over the bar, worst first."""
    return sorted((temperature for temperature, share in figures.items() if share > bar), key=lambda temperature: -figures[temperature])


def run(hv: str, lv: str, temperatures: list, folder: Path, source: Path = DECK, netlists: str = "extracted") -> dict:
    models = kit(os.environ.get("PDK_ROOT"))
    files = extracted() if netlists == "extracted" else schematics()
    texts = {temperature: deck(models, hv, lv, temperature, files, source) for temperature in temperatures}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {temperature: pool.submit(simulate, folder / f"temp_{temperature}", text, spiceinit(models))
                for temperature, text in texts.items()}
        return {temperature: job.result() for temperature, job in jobs.items()}


# Command

def main(argv: list) -> int:
    parser = argparse.ArgumentParser(prog="gating_mixed.py")
    parser.add_argument("--hv", default=HV_SECTION)
    parser.add_argument("--lv", default=LV_SECTION)
    parser.add_argument("--temps", default=",".join(map(str, TEMPERATURES)))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlists", choices=("extracted", "schematic"), default="extracted")
    options = parser.parse_args(argv[1:])
    try:
        temperatures = [float(word) if "." in word else int(word) for word in options.temps.split(",")]
        bar = limit()
        figures = run(options.hv, options.lv, temperatures, options.folder, options.deck, options.netlists)
    except (BenchError, ValueError) as error:
        print(f"gating_mixed.py: {error}", file=sys.stderr)
        return 1
    print(f"hv {options.hv}, lv {options.lv}, VDD {VDD} V, VDDL {VDDL} V, {options.netlists} netlists, limit {bar:g}")
    for temperature, share in figures.items():
        print(f"temp {temperature} C: {FIGURE} = {share:.6e}")
    over = failures(figures, bar)
    if over:
        print(f"gating_mixed.py: {FIGURE} over {bar:g} at " + ", ".join(f"{temperature} C" for temperature in over), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
