"""Wall and CPU time of one convert-length transient, run the way signoff runs a bench."""

import json
import math
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import asdict, dataclass
from pathlib import Path

from . import decks, netlist, ngspice
from . import design as design_file

STEP_PS = 25
SETTLE_NS = 200
STOP_NS = 1200
RUNS = 260
PARALLEL = 2
SIGNOFF_BUDGET_MIN = 45
CI_LIMIT_MIN = 60
LIMITS = "signoff/frontend.limits.toml"
FIGURE = "idd_ma"
TIME = "/usr/bin/time"


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Usage:
    wall_s: float
    user_s: float
    system_s: float
    max_rss_kb: int

    @property
    def cpu_s(self):
        return self.user_s + self.system_s


# GNU TIME OUTPUT

_TIME_FIELDS = {
    "wall_s": "Elapsed (wall clock) time (h:mm:ss or m:ss)",
    "user_s": "User time (seconds)",
    "system_s": "System time (seconds)",
    "max_rss_kb": "Maximum resident set size (kbytes)",
    "exit_status": "Exit status",
}


def _clock(text):
    parts = text.split(":")
    if len(parts) not in (2, 3) or not all(re.fullmatch(r"\d+", part) for part in parts[:-1]):
        raise ValueError(text)
    if not re.fullmatch(r"\d+(\.\d+)?", parts[-1]):
        raise ValueError(text)
    seconds = float(parts[-1])
    for multiple, part in zip((60, 3600), reversed(parts[:-1])):
        seconds += multiple * int(part)
    return seconds


def parse_time(text, source="time output"):
    """Read the output of /usr/bin/time -v. A field that is missing, repeated or unreadable fails."""
    found = {}
    for line in text.splitlines():
        if line.strip().startswith("Command terminated by signal"):
            raise TimingError(f"{source}: {line.strip()}")
        label, colon, value = line.strip().rpartition(": ")
        for key, wanted in _TIME_FIELDS.items():
            if colon and label == wanted:
                if key in found:
                    raise TimingError(f"{source}: '{wanted}' appears twice")
                found[key] = value.strip()
    missing = [wanted for key, wanted in _TIME_FIELDS.items() if key not in found]
    if missing:
        raise TimingError(f"{source}: no '{missing[0]}' line, so this is not the output of {TIME} -v")

    try:
        wall = _clock(found["wall_s"])
        user = float(found["user_s"])
        system = float(found["system_s"])
        rss = int(found["max_rss_kb"])
        status = int(found["exit_status"])
    except ValueError:
        raise TimingError(f"{source}: a time, size or status can't be read") from None
    if not all(math.isfinite(value) and value >= 0 for value in (wall, user, system)):
        raise TimingError(f"{source}: a time is negative or not finite")
    if status != 0:
        raise TimingError(f"{source}: the timed command exited with status {status}")
    return Usage(wall, user, system, rss)


# NGSPICE OUTPUT

def read_figure(log, name, source="ngspice log"):
    """The value printed as 'name = number'. The run fails on an ngspice error or a figure not printed once."""
    try:
        ngspice.check_log(log, source)
    except ngspice.SimulationError as error:
        raise TimingError(str(error)) from None
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise TimingError(f"{source}: {name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise TimingError(f"{source}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{source}: {name} = {values[0]} is not finite")
    return value


def count_elements(text):
    """Elements of a flat or hierarchical netlist, each instance of our own subcircuits counted once."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    # skip the title, comments and the control block
    statements = []
    in_control = False
    for line in lines[1:]:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control and not line.startswith("*"):
            statements.append(line)

    own = {line.split()[1].lower() for line in statements if line.split()[0].lower() == ".subckt"}
    counts = Counter()
    for line in statements:
        words = [word for word in line.split() if "=" not in word]
        letter = words[0][0].lower()
        if letter == ".":
            continue
        model = words[-1].lower()
        if letter in "xm" and model in own:
            continue
        if letter in "xm" and re.match(r"sky130_fd_pr__[np]fet", model):
            counts["transistors"] += 1
        elif letter == "x" and model.startswith("sky130_fd_pr__"):
            counts["kit passives"] += 1
        elif letter in "rcl":
            counts[f"ideal {letter.upper()}"] += 1
        elif letter in "vi":
            counts["sources"] += 1
        else:
            counts["other"] += 1
    return counts


# BUDGET

def worst(usages):
    if not usages:
        raise TimingError("no timed run to judge")
    return max(usages, key=lambda usage: usage.wall_s)


def budget(wall_s, runs=RUNS, parallel=PARALLEL):
    minutes = runs * wall_s / parallel / 60
    return {
        "runs": runs,
        "parallel": parallel,
        "minutes": minutes,
        "within_signoff_budget": minutes <= SIGNOFF_BUDGET_MIN,
        "within_ci_limit": minutes <= CI_LIMIT_MIN,
    }


# DECKS

QUAD_SOURCES = ("extracted", "schematic", "stand-in")


def quad_source(root, wanted="auto"):
    """The best quad netlist there is, or the one wanted if its files exist."""
    root = Path(root)
    schematic = (root / "cells/gilbert_quad.spice").is_file()
    layout = (root / "build/gds/gilbert_quad.gds").is_file()
    available = {"extracted": schematic and layout, "schematic": schematic, "stand-in": True}
    if wanted == "auto":
        return next(source for source in QUAD_SOURCES if available[source])
    if wanted not in available:
        raise TimingError(f"the quad can be {', '.join(QUAD_SOURCES)} or auto, not {wanted!r}")
    if not available[wanted]:
        raise TimingError(f"no {wanted} quad: it needs cells/gilbert_quad.spice"
                          + (" and build/gds/gilbert_quad.gds" if wanted == "extracted" else ""))
    return wanted


def _quad_values(point):
    quad = point.quad
    return {
        "quad_width": decks.spice_number(quad.width_um),
        "quad_length": decks.spice_number(quad.length_um),
        "quad_fingers": quad.fingers,
    }


def convert_deck(point, stand_in, split_fingers=False):
    return decks.render(
        "timing_convert.sp.j2",
        load_only=False,
        stand_in=stand_in,
        split_fingers=split_fingers,
        step=f"{STEP_PS}p",
        settle=f"{SETTLE_NS}n",
        stop=f"{decks.spice_number(STOP_NS / 1000)}u",
        **_quad_values(point),
    )


def load_deck(point, models):
    return decks.render("timing_convert.sp.j2", load_only=True, models=models, **_quad_values(point))


def cut_subckt(text, name):
    try:
        return netlist.subcircuit(text, name, "the deck")[0] + "\n"
    except netlist.NetlistError as error:
        raise TimingError(str(error)) from None


def models_of(run_deck):
    """The lines with which signoff's run deck loads the models, up to its cells."""
    lines = run_deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[1:index]) + "\n"
    raise TimingError("signoff's run deck has no '.include cells.spice' line, so its model lines can't be found")


def config(source, workdir):
    layout = '"build/gds/{cell}.gds"' if source == "extracted" else '""'
    schematic = f"{workdir}/{{cell}}.spice" if source == "stand-in" else "cells/{cell}.spice"
    return (
        f'include = "{LIMITS}"\n\n'
        "[library]\n"
        'cells = ["gilbert_quad"]\n'
        f"layout = {layout}\n"
        f'schematic = "{schematic}"\n\n'
        "[[cell]]\n"
        'name = "gilbert_quad"\n'
        'ports = "IF_P IF_N LO_P LO_N X_P X_N VSS"\n\n'
        "[[bench]]\n"
        'name = "timing"\n'
        f'deck = "{workdir}/timing_convert.sp"\n'
    )


# RUNS

def machine():
    load = [round(value, 2) for value in os.getloadavg()]
    return {"nproc": len(os.sched_getaffinity(0)), "load_1min": load[0], "load_5min": load[1], "load_15min": load[2]}


def time_command(time_path):
    if not Path(TIME).is_file():
        raise TimingError(f"{TIME} is missing, so nothing can be timed")
    return [TIME, "-v", "-o", str(Path(time_path).resolve())]


def read_usage(time_path):
    if not time_path.is_file():
        raise TimingError(f"{TIME} wrote no {time_path}")
    return parse_time(time_path.read_text(), str(time_path))


def timed(command, folder, name, cwd=None):
    """Run a command other than ngspice under /usr/bin/time -v. Returns its usage, its output and the load before it."""
    folder = Path(folder)
    time_path = folder / f"{name}.time"
    log_path = folder / f"{name}.log"
    wrapper = time_command(time_path)
    time_path.unlink(missing_ok=True)
    before = machine()
    with open(log_path, "w") as log:
        subprocess.run([*wrapper, *command], cwd=cwd or folder, stdout=log, stderr=subprocess.STDOUT)
    return read_usage(time_path), log_path.read_text(), before


def timed_ngspice(deck, folder, deck_name, name):
    """Time one ngspice run of a deck in a folder that holds signoff's .spiceinit, with the same returns as timed."""
    folder = Path(folder)
    time_path = folder / f"{name}.time"
    wrapper = time_command(time_path)
    before = machine()
    try:
        done = ngspice.run(deck, folder, outputs=(time_path.name,), deck_name=deck_name, log_name=f"{name}.log",
                           wrapper=wrapper, own_spiceinit=True)
    except ngspice.SimulationError as error:
        raise TimingError(str(error)) from None
    return read_usage(time_path), done.log, before


def _row(kind, number, usage, before, **more):
    return {"kind": kind, "run": number, **asdict(usage), "cpu_s": usage.cpu_s, **before, **more}


def run(root=".", workdir="build/timing", design_path="design/frontend.toml", repeats=3, corner="ss", quad="auto",
        split_fingers=False):
    if repeats < 1:
        raise TimingError("repeats must be 1 or more")
    root = Path(root).resolve()
    work = root / workdir
    point = design_file.load(root / design_path)
    source = quad_source(root, quad)
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise TimingError(f"{tool} is not on the PATH")

    # bench and throwaway configuration
    work.mkdir(parents=True, exist_ok=True)
    deck = convert_deck(point, stand_in=source == "stand-in", split_fingers=split_fingers)
    design_file.write_atomic(work / "timing_convert.sp", deck)
    if source == "stand-in":
        design_file.write_atomic(work / "gilbert_quad.spice", cut_subckt(deck, "gilbert_quad"))
    design_file.write_atomic(work / "timing.toml", config(source, workdir))

    # one run through signoff, which writes the deck that ngspice is timed on
    command = ["signoff", "sim", f"{workdir}/timing.toml", "timing", "--corner", corner]
    usage, log, before = timed(command, work, "signoff_sim", cwd=root)
    rows = [_row("signoff sim", 1, usage, before, quad=source)]

    written = re.search(r"runs in (\S+)", log)
    if not written:
        raise TimingError("signoff sim did not say where it ran")
    sim_folder = root / written.group(1)
    signoff_run = sim_folder / "timing" / corner
    spiceinit = sim_folder.parent / "spice" / ".spiceinit"
    for needed in (signoff_run / "run.sp", signoff_run / "cells.spice", signoff_run / "run.log", spiceinit):
        if not needed.is_file():
            raise TimingError(f"signoff sim left no {needed}")
    read_figure((signoff_run / "run.log").read_text(), FIGURE, "signoff sim")

    # own run folders with signoff's deck, cells and .spiceinit
    convert = work / "convert"
    load = work / "load"
    for folder in (convert, load):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(signoff_run / "cells.spice", convert / "cells.spice")
    run_deck = (signoff_run / "run.sp").read_text()
    counts = count_elements(run_deck.replace(".include cells.spice", (convert / "cells.spice").read_text()))
    model_deck = load_deck(point, models_of(run_deck))

    for number in range(1, repeats + 1):
        usage, log, before = timed_ngspice(run_deck, convert, "run.sp", f"run{number}")
        read_figure(log, FIGURE, f"convert run {number}")
        rows.append(_row("convert", number, usage, before, quad=source))
    for number in range(1, repeats + 1):
        usage, log, before = timed_ngspice(model_deck, load, "load.sp", f"load{number}")
        read_figure(log, "idd_ua", f"model load {number}")
        rows.append(_row("model load", number, usage, before))

    converts = [Usage(row["wall_s"], row["user_s"], row["system_s"], row["max_rss_kb"])
                for row in rows if row["kind"] == "convert"]
    result = {
        "corner": corner,
        "quad": source,
        "split_fingers": split_fingers,
        "elements": dict(counts),
        "rows": rows,
        "budget": budget(worst(converts).wall_s),
    }
    name = f"times_{source}_split.json" if split_fingers else f"times_{source}.json"
    design_file.write_atomic(work / name, json.dumps(result, indent=1) + "\n")
    return result
