"""The one runner of ngspice for every bench, table and study of ours."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/frontend.limits.toml")
DECK = "run.sp"
LOG = "run.log"

# The same start-up lines as the .spiceinit that signoff writes, so that our runs parse and
# print exactly as its runs do. One thread per run, because we run several at a time.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_ERRORS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
)
_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:-]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclass(frozen=True)
class Run:
    folder: Path
    log: str
    printed: dict = field(default_factory=dict)
    deck_name: str = DECK
    log_name: str = LOG

    def figure(self, name):
        if name not in self.printed:
            raise SimulationError(f"{self.folder / self.deck_name}: ngspice printed no {name} value, "
                                  f"see {self.folder / self.log_name}")
        return self.printed[name]


# CORNERS AND MODEL LINES

def limits_data(path=LIMITS):
    """The limits file of the specification as read from its TOML."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SimulationError(f"{path}: can't read the limits ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: not valid TOML ({error})") from None


def corners(path=LIMITS):
    """The corners of the specification, by name."""
    path = Path(path)
    data = limits_data(path)
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: a [[corner]] can't be read ({error})") from None
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    return found


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    kit = os.environ.get("PDK") or "sky130A"
    folder = root / kit / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_fet.spice").is_file():
        raise SimulationError(f"the kit {kit} has no combined ngspice library under {root}")
    return folder


def model_lines(corner, seed=1, mismatch=False):
    """The lines with which signoff loads the combined library at a corner, and with mismatch those of its samples."""
    kit = kit_folder()
    process = corner.process
    res = {"nom": "typical", "high": "high", "low": "low"}
    if corner.res not in res or corner.cap not in res:
        raise SimulationError(f"corner {corner.name}: res and cap must be nom, high or low")
    rescap = f"res_{res[corner.res]}__cap_{res[corner.cap]}"
    parameters = {"nom": "nom", "high": "high", "low": "low"}
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters[corner.res]}.spice",
        f"continuous/parameters_cap_{parameters[corner.cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        if not (kit / name).is_file():
            raise SimulationError(f"corner {corner.name}: the kit has no {kit / name}")
    lines = [f"* models at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += [f".param MC_MM_SWITCH={int(bool(mismatch))}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# RUNS

def printed(text):
    """Every 'name = number' line of a log. The last value of a name wins."""
    values = {}
    for name, value in _PRINTED.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def check_log(text, where):
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in _ERRORS):
            raise SimulationError(f"{where}: ngspice reported \"{line.strip()}\"")


def run(deck, folder, outputs=(), figures=(), deck_name=DECK, log_name=LOG, wrapper=(), own_spiceinit=False):
    """Run one deck in batch in its own folder.

    Files named in outputs are removed first, so that a stale file never stands in for this
    run's. Every name in figures must be printed as a finite number. A wrapper command (such as
    /usr/bin/time -v -o PATH) is placed in front of ngspice. With own_spiceinit the folder's
    .spiceinit is used as it stands, as for a deck that signoff wrote, in place of ours.
    """
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    wrapper = [str(word) for word in wrapper]
    if wrapper:
        found = shutil.which(wrapper[0])
        if found is None:
            raise SimulationError(f"{wrapper[0]} is missing, so ngspice can't be run under it")
        wrapper[0] = os.path.abspath(found)
    if own_spiceinit and not (folder / ".spiceinit").is_file():
        raise SimulationError(f"{folder} has no .spiceinit of its own")

    folder.mkdir(parents=True, exist_ok=True)
    for name in (deck_name, log_name, *outputs):
        (folder / name).unlink(missing_ok=True)
    (folder / deck_name).write_text(deck)
    if not own_spiceinit:
        (folder / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    result = subprocess.run([*wrapper, ngspice, "-b", deck_name], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
    (folder / log_name).write_text(result.stdout)

    where = folder / deck_name
    check_log(result.stdout, where)
    if result.returncode:
        under = f" under {wrapper[0]}" if wrapper else ""
        raise SimulationError(f"{where}: ngspice{under} exited with status {result.returncode}, "
                              f"see {folder / log_name}")
    done = Run(folder, result.stdout, printed(result.stdout), deck_name, log_name)
    for name in figures:
        value = done.figure(name)
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} = {value}, see {folder / log_name}")
    return done


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs, parallel=None):
    """Run (deck, folder, outputs, figures) jobs, several at a time, and return their runs in order.

    Every job runs, and the first failure is raised once all have ended.
    """
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=parallel or workers()) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
    failures = [future.exception() for future in futures if future.exception() is not None]
    if failures:
        raise failures[0]
    return [future.result() for future in futures]
