"""The front end's match and noise benches with an extracted cell in place of its schematic."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import crossings, figures, ngspice, netlist
from . import design as design_file

DESIGN = "design/frontend.toml"
LIMITS = "signoff/frontend.limits.toml"
CELL = "lna_core"
NETLIST = "build/extracted/{cell}.spice"
WORKDIR = "build/extracted_study"
CORNERS = ("tt", "ss", "ff")
BENCHES = ("match", "noise")
VIEWS = ("schematic", "extracted", "with_rg")
# figure, as the match and noise benches print it
FIGURES = (("match", "s11_902_db"), ("match", "s11_db"), ("match", "s11_928_db"), ("match", "s11_band_db"),
           ("noise", "nf_db"))
PORTS = {"lna_core": netlist.LNA_CORE_PORTS}



class StudyError(Exception):
    pass


# NETLISTS

def subcircuit(text, name, where="the netlist"):
    try:
        return netlist.subcircuit(text, name, where)
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None


def read_extracted(path, cell=CELL):
    """The extracted cell's block, which must have the schematic's ports in order and devices."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: can't read the extracted netlist ({error.strerror}); run "
                         f"`signoff extract signoff/frontend.toml {cell}`") from None
    except UnicodeDecodeError:
        raise StudyError(f"{path}: not a text netlist") from None
    block, ports = subcircuit(text, cell, str(path))
    wanted = PORTS.get(cell)
    if wanted is not None and ports != tuple(wanted):
        raise StudyError(f"{path}: .subckt {cell} has ports {' '.join(ports)}, the schematic {' '.join(wanted)}")
    devices = [line for line in block.splitlines()[1:-1] if line[:1].upper() in ("X", "M")]
    if not devices:
        raise StudyError(f"{path}: .subckt {cell} holds no device")
    return block


def swap(cells, cell, block):
    """cells with the subcircuit of that name replaced by block, which must differ from it."""
    old, ports = subcircuit(cells, cell, "the schematic")
    _, new_ports = subcircuit(block, cell, "the extracted netlist")
    if ports != new_ports:
        raise StudyError(f"{cell}: the extracted ports {' '.join(new_ports)} are not the schematic's "
                         f"{' '.join(ports)}")
    if old.strip() == block.strip():
        raise StudyError(f"{cell}: the extracted netlist is the schematic itself")
    return cells.replace(old, block.strip(), 1)


def with_gate_resistance(block, port, ohm):
    """block with a resistor of ohm between port and the gates of the transistors on it."""
    if not (isinstance(ohm, (int, float)) and math.isfinite(ohm) and ohm > 0):
        raise StudyError(f"the gate resistance must be a positive number of ohms, not {ohm!r}")
    lines, moved = [], 0
    for line in block.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() == "X" and "fet" in words[5] and words[2] == port:
            words[2] = "rg_gate"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not moved:
        raise StudyError(f"no transistor has its gate on {port}")
    lines.insert(-1, f"RRG_DRAWN {port} rg_gate {ohm:.6g}")
    return "\n".join(lines) + "\n", moved


# RUNS

def run(design_path=DESIGN, netlist_path=None, cell=CELL, limits_path=LIMITS, workdir=WORKDIR, parallel=None,
        corners=CORNERS, rg_ohm=None):
    """Each view at each corner, a folder and one ngspice thread for each run. The view with_rg has
    M1's gate resistance from the drawn layout, which no extraction of ours carries, as a resistor."""
    point = design_file.load(design_path)
    every = ngspice.corners(limits_path)
    unknown = [name for name in corners if name not in every]
    if unknown:
        raise StudyError(f"{limits_path}: no corner {', '.join(unknown)}")
    schematic = netlist.cells_spice(point)
    block = read_extracted(netlist_path or NETLIST.format(cell=cell), cell)
    views = {"schematic": schematic, "extracted": swap(schematic, cell, block)}
    if rg_ohm is not None:
        views["with_rg"] = swap(schematic, cell, with_gate_resistance(block, "RF_IN", rg_ohm)[0])

    workdir = Path(workdir)
    jobs = [(name, view, bench) for name in corners for view in views for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=parallel or ngspice.workers()) as pool:
        futures = {(name, view, bench): pool.submit(crossings.run_bench, point, design_path,
                                                    crossings.Crossing(name, every[name]), bench, views[view],
                                                    workdir / name / view / bench)
                   for name, view, bench in jobs}
    found, failures = {}, []
    for (name, view, bench), future in futures.items():
        error = future.exception()
        if error is None:
            found.setdefault(name, {}).setdefault(view, {}).update(future.result())
        elif isinstance(error, (ngspice.SimulationError, figures.FigureError, design_file.DesignError)):
            failures.append(f"{name} {view} {bench}: {error}")
        else:
            raise error
    return found, failures


# SHIFTS

@dataclass(frozen=True)
class Shift:
    corner: str
    bench: str
    figure: str
    schematic: float
    extracted: float
    with_rg: float | None = None

    @property
    def final(self):
        return self.extracted if self.with_rg is None else self.with_rg

    @property
    def shift(self):
        return self.final - self.schematic


def _number(found, corner, view, figure):
    value = found.get(corner, {}).get(view, {}).get(figure)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{corner} {view}: {figure} is {value!r}, not a number")
    return float(value)


def shifts(found, corners=CORNERS):
    every = []
    for corner in corners:
        rg = "with_rg" in found.get(corner, {})
        for bench, figure in FIGURES:
            every.append(Shift(corner, bench, figure, _number(found, corner, "schematic", figure),
                               _number(found, corner, "extracted", figure),
                               _number(found, corner, "with_rg", figure) if rg else None))
    return every


def broken(every, spec):
    """Shifts whose extracted figure misses a row that the schematic's meets, with the row."""
    rows = {(row.bench, row.figure): row for row in spec if not row.stretch}
    found = []
    for entry in every:
        row = rows.get((entry.bench, entry.figure))
        if row is not None and row.margin(entry.final) < 0 <= row.margin(entry.schematic):
            found.append((entry, row))
    return found


def largest(every, figure):
    """The shift of figure with the largest magnitude; the first of equal ones."""
    entries = [entry for entry in every if entry.figure == figure]
    if not entries:
        raise StudyError(f"no shift of {figure}")
    return max(entries, key=lambda entry: abs(entry.shift))


def report(every, spec, failures, cell=CELL, rg_ohm=None):
    lines = [f"{cell}: extracted against schematic, match and noise benches with the nominal package"]
    if rg_ohm is not None:
        lines.append(f"with Rg: the extracted cell with {rg_ohm:g} ohm between RF_IN and M1's gates")
    lines += ["", f"{'corner':8}{'figure':14}{'schematic':>11}{'extracted':>11}{'with Rg':>9}{'shift':>9}"]
    for entry in every:
        rg = "" if entry.with_rg is None else f"{entry.with_rg:.2f}"
        lines.append(f"{entry.corner:8}{entry.figure:14}{entry.schematic:11.2f}{entry.extracted:11.2f}{rg:>9}"
                     f"{entry.shift:+9.2f}")
    lines.append("")
    misses = broken(every, spec)
    for entry, row in misses:
        lines.append(f"MISS {row.name} at {entry.corner}: {entry.final:.2f} after extraction against "
                     f"{row.bound} {row.limit:g} (schematic {entry.schematic:.2f})")
    if not misses:
        lines.append("no row that the schematic meets is missed after extraction")
    for failure in failures:
        lines.append(f"FAILED {failure}")
    return "\n".join(lines) + "\n"


def study(design_path=DESIGN, netlist_path=None, cell=CELL, limits_path=LIMITS, workdir=WORKDIR, parallel=None,
          rg_ohm=None):
    try:
        spec = crossings.rows(limits_path)
    except crossings.CrossingError as error:
        raise StudyError(str(error)) from None
    found, failures = run(design_path, netlist_path, cell, limits_path, workdir, parallel, rg_ohm=rg_ohm)
    done = [corner for corner in CORNERS if not any(failure.startswith(f"{corner} ") for failure in failures)]
    every = shifts(found, done)
    text = report(every, spec, failures, cell, rg_ohm)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "report.txt").write_text(text)
    (workdir / "results.json").write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return text, failures or len(done) < len(CORNERS)
