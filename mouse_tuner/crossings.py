"""Crossings of the front end schematic: every bench at each worst case that the ranges allow, held against every limit."""

import json
import math
import numbers
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import design as design_file
from . import figures, frontend_bench, lna, netlist, ngspice, reference

DESIGN = "design/frontend.toml"
LIMITS = "signoff/frontend.limits.toml"
PENDING = "signoff/pending"
WORKDIR = "build/crossings"
RESULTS = "results.json"
REPORT = "report.txt"
PENDING_KEY = "study:crossings:"

# SLOW RAMP
# The settling time is counted from the end of the ramp, and the run goes on for the usual 60 us.
SLOW_RAMP_S = 1e-3
SLOW_STOP_S = SLOW_RAMP_S + frontend_bench.STARTUP_STOP_S
SLOW_RAMP_CORNERS = ("tt", "ss", "ff", "hot_low")
FAULT = "startup_removed"
FAULT_PATCH = "tests/faults/startup_removed.patch"

# The crossings run the convert bench without mismatch, so the feedthrough row holds the nominal
# figure and is compared with the sizer's nominal one.
FEEDTHROUGH_ROW = "lo_feedthrough"
FEEDTHROUGH_NOMINAL = "feedthrough_nominal_dbc"

# The sizer writes its figures with the unit after the row's name.
UNITS = ("db", "dbm", "dbc", "ma", "us")

# Longest first, because the pool takes the runs in order
BENCH_ORDER = ("twotone", "convert", "switching", "startup", "noise", "match")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: ngspice.Corner
    package: str = "nominal"
    lg_scale: float = 1.0
    ls_scale: float = 1.0
    about: str = ""
    benches: tuple = frontend_bench.BENCHES
    ramp_s: float = frontend_bench.RAMP_S
    stop_s: float = frontend_bench.STARTUP_STOP_S
    fault: str = ""
    corner_only: bool = False  # one of the specification's corners, run beside the crossings for reference

    @property
    def judged(self):
        return not self.fault and not self.corner_only


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    bound: str  # min or max
    limit: float
    unit: str = ""
    stretch: bool = False

    def margin(self, value):
        """Positive when the value meets the limit."""
        return self.limit - value if self.bound == "max" else value - self.limit


# THE CROSSINGS

def _case(name, corner, about):
    """A crossing of the package and the inductors, as the LNA model's case of the same name has them."""
    package, lg_scale, ls_scale = lna.case_of(name)
    return Crossing(name, replace(corner, name=name), package=package, lg_scale=lg_scale, ls_scale=ls_scale,
                    about=about)


def crossings(corners):
    """Every crossing of the study, from the specification's corners tt, ss and ff, which run too."""
    missing = [name for name in ("tt", "ss", "ff") if name not in corners]
    if missing:
        raise CrossingError(f"no corner {', '.join(missing)} in the specification")
    tt, ss, ff = corners["tt"], corners["ss"], corners["ff"]
    found = [Crossing(name, corners[name], corner_only=True, about="the specification's corner, nominal")
             for name in ("tt", "ss", "ff")]
    found += [
        Crossing("cold_ss", replace(ss, name="cold_ss", temp=-40.0),
                 about="ss at -40 C and 1.14 V, high R and C (headroom)"),
        Crossing("hot_ff", replace(ff, name="hot_ff", vdd=1.14, temp=85.0),
                 about="ff at 85 C and 1.14 V, low R and C"),
        Crossing("hot_low", reference.HOT_LOW,
                 about="ss at 85 C and 1.26 V, low R and C (supply current)"),
        Crossing("ff_high", replace(ff, name="ff_high", res="high", cap="high"),
                 about="ff at -40 C and 1.26 V, high R and C"),
        _case("lg_high", tt, "tt, Lg +2 %"),
        _case("lg_low", tt, "tt, Lg -2 %"),
        _case("ls_high", tt, "tt, Ls +2 %"),
        _case("ls_low", tt, "tt, Ls -2 %"),
        _case("package_short", tt, "tt, package at the low end of every range"),
        _case("package_long", tt, "tt, package at the high end of every range"),
        _case("stack_high", ss, "ss with high R and C, long package, Lg +2 %, Ls -2 %"),
        _case("stack_low", ff, "ff with low R and C, short package, Lg -2 %, Ls +2 %"),
    ]
    every = {**corners, "hot_low": reference.HOT_LOW}
    for name in SLOW_RAMP_CORNERS:
        corner = every[name]
        for fault in ("", FAULT):
            label = f"slow_ramp_{name}" + (f"_{fault}" if fault else "")
            found.append(Crossing(label, replace(corner, name=label), benches=("startup",), ramp_s=SLOW_RAMP_S,
                                  stop_s=SLOW_STOP_S, fault=fault,
                                  about=f"{name} corner, 1 ms supply ramp"
                                        + (f", {fault} patch applied" if fault else "")))
    return found


# THE SPECIFICATION

def rows(path=LIMITS):
    """Every [[spec]] row of the limits file whose figure is a bench's."""
    path = Path(path)
    try:
        data = ngspice.limits_data(path)
    except ngspice.SimulationError as error:
        raise CrossingError(str(error)) from None
    found = []
    for number, entry in enumerate(data.get("spec", []), 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise CrossingError(f"{path}: spec {number} has no name")
        name, figure = entry["name"], entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise CrossingError(f"{path}: spec {name} has no figure of the form BENCH.NAME")
        bench, key = figure.split(".")
        if bench not in frontend_bench.BENCHES:
            raise CrossingError(f"{path}: spec {name} reads bench {bench!r}, which the front end does not have")
        bounds = [bound for bound in ("min", "max") if bound in entry]
        if len(bounds) != 1:
            raise CrossingError(f"{path}: spec {name} must have exactly one of min and max")
        limit = entry[bounds[0]]
        if isinstance(limit, bool) or not isinstance(limit, numbers.Real) or not math.isfinite(limit):
            raise CrossingError(f"{path}: spec {name} has a limit that is not a number ({limit!r})")
        found.append(Row(name, bench, key, bounds[0], float(limit), str(entry.get("unit", "")),
                         bool(entry.get("stretch", False))))
    if not found:
        raise CrossingError(f"{path}: no [[spec]] row")
    return found


def listed(path=PENDING):
    """The crossing misses listed in the pending file, as (crossing, row) pairs with their reasons."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"{path}: can't read the pending list ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not key.startswith(PENDING_KEY):
            continue
        item = key[len(PENDING_KEY):]
        if "/" not in item:
            continue
        crossing, _, row = item.partition("/")
        if not crossing or not row:
            raise CrossingError(f"{path}: {key} must name CROSSING/ROW")
        found[(crossing, row)] = reason.strip()
    return found


# PREDICTIONS

def _prediction_number(design, where, key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CrossingError(f"{design.path}: [{where}] {key} is not a number ({value!r})")
    return float(value)


def predictions(design, names, row_names):
    """The sizer's [prediction.CROSSING] figures by crossing and row, where the sizer has them.

    The crossings run without mismatch, so lo_feedthrough is held beside the sizer's nominal
    feedthrough ([detail.CROSSING] feedthrough_nominal_dbc), never beside its worst of 40 draws."""
    tables = design.tables or {}
    table = tables.get("prediction", {})
    details = tables.get("detail", {})
    found = {}
    for name in names:
        values = table.get(name) if isinstance(table, dict) else None
        if values is not None and not isinstance(values, dict):
            raise CrossingError(f"{design.path}: [prediction.{name}] is not a table")
        for key, value in (values or {}).items():
            row = next((row for row in row_names for unit in UNITS if key == f"{row}_{unit}"), None)
            if row is None or row == FEEDTHROUGH_ROW:
                continue
            found.setdefault(name, {})[row] = _prediction_number(design, f"prediction.{name}", key, value)
        detail = details.get(name) if isinstance(details, dict) else None
        if FEEDTHROUGH_ROW in row_names and isinstance(detail, dict) and FEEDTHROUGH_NOMINAL in detail:
            found.setdefault(name, {})[FEEDTHROUGH_ROW] = _prediction_number(
                design, f"detail.{name}", FEEDTHROUGH_NOMINAL, detail[FEEDTHROUGH_NOMINAL])
    return found


# DECKS AND RUNS

def fault_cells(workdir, design_path=DESIGN, fault=FAULT, patch=FAULT_PATCH, root="."):
    """Every cell's netlist, written by a copy of the package with the fault's patch."""
    root, copy = Path(root).resolve(), Path(workdir).resolve() / f"fault_{fault}"
    if copy.exists():
        shutil.rmtree(copy)
    (copy / "design").mkdir(parents=True)
    shutil.copytree(root / "mouse_tuner", copy / "mouse_tuner", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copyfile(design_path, copy / "design" / "frontend.toml")
    tool = shutil.which("patch")
    if tool is None:
        raise CrossingError("patch is not on PATH")
    for command in ([tool, "-p1", "--batch", "--forward", "-i", str(root / patch)],
                    [sys.executable, "-m", "mouse_tuner.cli", "generate", "--cells", "cells", "--layout", "layout",
                     "--benches", "benches"]):
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if result.returncode:
            report = " ".join((result.stdout + result.stderr).split())
            raise CrossingError(f"{' '.join(command[:3])} in {copy} failed: {report}")
    cells = [copy / "cells" / f"{name}.spice" for name in netlist.CELLS]
    for path in cells:
        if not path.is_file():
            raise CrossingError(f"the patched copy wrote no {path}")
    return "".join(path.read_text() for path in cells)


def deck(point, crossing, bench, cells):
    body = frontend_bench.deck(point, bench, package=crossing.package, lg_scale=crossing.lg_scale,
                               ls_scale=crossing.ls_scale, ramp_s=crossing.ramp_s, stop_s=crossing.stop_s)
    title, rest = body.split("\n", 1)
    return "\n".join((title, ngspice.model_lines(crossing.corner), cells, rest))


def bench_figures(point_path, crossing, bench, folder):
    if bench == "startup" and crossing.ramp_s != frontend_bench.RAMP_S:
        return figures.startup_figures(folder, point_path, run_s=crossing.stop_s, origin_s=crossing.ramp_s)
    return figures.main_figures(bench, folder, point_path)


def run_bench(point, point_path, crossing, bench, cells, folder):
    ngspice.run(deck(point, crossing, bench, cells), folder)
    return bench_figures(point_path, crossing, bench, folder)


def run(design_path=DESIGN, limits_path=LIMITS, workdir=WORKDIR, parallel=None, only=None):
    """Every bench of every crossing, a folder and one ngspice thread each, several at a time."""
    point = design_file.load(design_path)
    every = crossings(ngspice.corners(limits_path))
    if only:
        unknown = sorted(set(only) - {crossing.name for crossing in every})
        if unknown:
            raise CrossingError(f"no crossing {', '.join(unknown)}")
        every = [crossing for crossing in every if crossing.name in only]
    workdir = Path(workdir)
    cells = {"": netlist.cells_spice(point)}
    for fault in {crossing.fault for crossing in every if crossing.fault}:
        cells[fault] = fault_cells(workdir, design_path, fault)

    jobs = [(crossing, bench) for bench in BENCH_ORDER for crossing in every if bench in crossing.benches]
    jobs.sort(key=lambda job: job[0].ramp_s == frontend_bench.RAMP_S)  # slow ramps first
    with ThreadPoolExecutor(max_workers=parallel or ngspice.workers()) as pool:
        futures = {job: pool.submit(run_bench, point, design_path, job[0], job[1], cells[job[0].fault],
                                    workdir / job[0].name / job[1]) for job in jobs}
    found, failures = {}, []
    for (crossing, bench), future in futures.items():
        error = future.exception()
        if error is None:
            found.setdefault(crossing.name, {})[bench] = future.result()
        elif isinstance(error, (ngspice.SimulationError, figures.FigureError, design_file.DesignError,
                                CrossingError)):
            failures.append(f"{crossing.name} {bench}: {error}")
        else:
            raise error
    return every, found, failures


# JUDGEMENT

@dataclass(frozen=True)
class Held:
    crossing: str
    row: str
    value: float
    margin: float
    stretch: bool


def hold(every, found, spec):
    """Each crossing's figures against every row whose bench it ran. A missing figure fails."""
    held = []
    for crossing in every:
        for row in spec:
            if row.bench not in crossing.benches:
                continue
            values = found.get(crossing.name, {}).get(row.bench)
            if values is None:
                raise CrossingError(f"{crossing.name}: the {row.bench} bench gave no figures")
            if row.figure not in values:
                raise CrossingError(f"{crossing.name}: the {row.bench} bench gave no {row.figure}")
            value = values[row.figure]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise CrossingError(f"{crossing.name}: {row.bench}.{row.figure} is {value!r}, not a number")
            held.append(Held(crossing.name, row.name, float(value), row.margin(float(value)), row.stretch))
    return held


def worst(held, row, judged=None):
    """The least margin of a row over the crossings named in judged (all by default); the first of
    equal margins."""
    entries = [entry for entry in held if entry.row == row and (judged is None or entry.crossing in judged)]
    if not entries:
        raise CrossingError(f"no crossing holds the row {row}")
    return min(entries, key=lambda entry: entry.margin)


def misses(held):
    return [entry for entry in held if entry.margin < 0 and not entry.stretch]


def faults_caught(every, held):
    """For each crossing run with a fault, whether a row failed."""
    caught = {}
    for crossing in every:
        if crossing.fault:
            caught[crossing.name] = any(entry.margin < 0 for entry in held
                                        if entry.crossing == crossing.name and not entry.stretch)
    return caught


def verdict(held, every, pending):
    """Product misses not in the pending list, and listed misses that no longer miss."""
    product = {crossing.name for crossing in every if crossing.judged}
    missed = {(entry.crossing, entry.row) for entry in misses(held) if entry.crossing in product}
    unlisted = sorted(missed - set(pending))
    stale = sorted(key for key in pending if key[0] in product and key not in missed)
    return unlisted, stale


# REPORT

def commit(root="."):
    """HEAD's short hash, marked when the tree holds changes that it does not."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if dirty else head


def as_dict(every, found, held, spec, predicted, failures, made_at):
    return {
        "commit": made_at,
        "command": "mouse-tuner crossings",
        "crossings": [{"name": crossing.name, "about": crossing.about, "process": crossing.corner.process,
                       "vdd": crossing.corner.vdd, "temp": crossing.corner.temp, "res": crossing.corner.res,
                       "cap": crossing.corner.cap, "package": crossing.package, "lg_scale": crossing.lg_scale,
                       "ls_scale": crossing.ls_scale, "ramp_s": crossing.ramp_s, "fault": crossing.fault}
                      for crossing in every],
        "rows": [{"name": row.name, "figure": f"{row.bench}.{row.figure}", row.bound: row.limit, "unit": row.unit,
                  "stretch": row.stretch} for row in spec],
        "figures": found,
        "held": [vars(entry) for entry in held],
        "predicted": predicted,
        "failures": failures,
    }


def _number(value, digits=2):
    return f"{value:.{digits}f}".replace("-", "−")


def table(held, every, spec):
    """Markdown: one line per crossing, each row's figure with its margin in brackets."""
    shown = [row for row in spec if not row.stretch]
    lines = ["| Crossing | " + " | ".join(f"{row.name} ({row.unit})" for row in shown) + " |",
             "|---|" + "---|" * len(shown)]
    by_key = {(entry.crossing, entry.row): entry for entry in held}
    for crossing in every:
        cells = []
        for row in shown:
            entry = by_key.get((crossing.name, row.name))
            if entry is None:
                cells.append("")
                continue
            mark = " **miss**" if entry.margin < 0 else ""
            cells.append(f"{_number(entry.value)} ({_number(entry.margin)}){mark}")
        lines.append(f"| {crossing.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(every, held, spec, predicted, failures, pending, made_at):
    judged = {crossing.name for crossing in every if crossing.judged}
    lines = [f"CROSSINGS at {made_at}: {len(every)} runs of the benches, {len(held)} figures held",
             "WORST CROSSING OF EACH ROW"]
    for row in spec:
        if row.stretch:
            continue
        try:
            entry = worst(held, row.name, judged)
        except CrossingError:
            continue
        lines.append(f"  {row.name:16s} worst {entry.value:9.3f} {row.unit:4s} at {entry.crossing:28s} "
                     f"margin {entry.margin:8.3f}")
    lines.append("PREDICTIONS BESIDE MEASURED")
    by_key = {(entry.crossing, entry.row): entry for entry in held}
    for name, values in predicted.items():
        for row, value in values.items():
            entry = by_key.get((name, row))
            if entry is not None:
                lines.append(f"  {name:14s} {row:16s} predicted {value:9.3f} measured {entry.value:9.3f} "
                             f"difference {entry.value - value:+8.3f}")
    caught = faults_caught(every, held)
    if caught:
        lines.append("FAULT AT THE SLOW RAMP")
        for name, result in caught.items():
            entry = by_key.get((name, "startup"))
            figure = f", startup {entry.value:.2f} us" if entry else ""
            lines.append(f"  {name}: {'caught' if result else 'not caught'}{figure}")
    corners = [crossing.name for crossing in every if crossing.corner_only]
    if corners:
        lines.append("THE CORNERS, NOMINAL (for reference; signoff judges them)")
        for row in spec:
            if row.stretch:
                continue
            values = [by_key.get((name, row.name)) for name in corners]
            text = "  ".join(f"{name} {entry.value:9.3f}" for name, entry in zip(corners, values) if entry)
            lines.append(f"  {row.name:16s} {text}")
    unlisted, stale = verdict(held, every, pending)
    for crossing, row in sorted({(entry.crossing, entry.row) for entry in misses(held) if entry.crossing in judged}):
        state = "listed" if (crossing, row) in pending else "NOT LISTED"
        lines.append(f"MISS {crossing} {row} ({state})")
    for crossing, row in stale:
        lines.append(f"STALE {PENDING_KEY}{crossing}/{row} is listed but no longer misses")
    for failure in failures:
        lines.append(f"FAILED {failure}")
    return "\n".join(lines) + "\n"


def write(outcome, workdir=WORKDIR):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in ((RESULTS, json.dumps(outcome["data"], indent=1) + "\n"), (REPORT, outcome["report"]),
                       ("table.md", outcome["table"] + "\n")):
        path = workdir / name
        path.write_text(text)
        paths.append(path)
    return paths


def study(design_path=DESIGN, limits_path=LIMITS, pending_path=PENDING, workdir=WORKDIR, parallel=None, only=None):
    """Run, hold and report. The outcome's status is non-zero when a run failed, a miss is not listed or a
    listed miss is met."""
    spec = rows(limits_path)
    pending = listed(pending_path)
    made_at = commit()
    every, found, failures = run(design_path, limits_path, workdir, parallel, only)
    completed = [crossing for crossing in every
                 if all(bench in found.get(crossing.name, {}) for bench in crossing.benches)]
    held = hold(completed, found, spec)
    point = design_file.load(design_path)
    predicted = predictions(point, [crossing.name for crossing in every], [row.name for row in spec])
    unlisted, stale = verdict(held, completed, pending)
    text = report(completed, held, spec, predicted, failures, pending, made_at)
    return {
        "data": as_dict(every, found, held, spec, predicted, failures, made_at),
        "report": text,
        "table": table(held, completed, spec),
        "status": 1 if failures or unlisted or stale else 0,
    }
