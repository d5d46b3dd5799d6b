"""The LNA model's predictions held against the LNA-only testbench."""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import lna, lna_bench, ngspice, spectrum

TOLERANCES = {"s11_db": 1.0, "zin_ohm": 2.0, "gain_db": 0.5, "nf_db": 0.3, "iip3_dbm": 1.5, "id_ma": 0.05}
RG_TOLERANCE = (0.01, 0.25)  # dB, or that fraction of the term, whichever is larger


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    corner: str
    predicted: float
    simulated: float
    tolerance: float
    relative: bool = False

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def held(self):
        limit = self.tolerance * abs(self.simulated) if self.relative else self.tolerance
        return abs(self.difference) <= limit


def compare(name, corner, predicted, simulated, tolerance, relative=False):
    for label, value in (("predicted", predicted), ("simulated", simulated), ("tolerance", tolerance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{name} at {corner}: the {label} value is {value!r}")
    if tolerance < 0:
        raise CheckError(f"{name} at {corner}: a negative tolerance")
    return Comparison(name, corner, float(predicted), float(simulated), float(tolerance), relative)


def rg_tolerance(term_db):
    absolute, fraction = RG_TOLERANCE
    return max(absolute, fraction * abs(term_db))


def _stacked_case(prediction, corner="ss"):
    """The stacked case with the worse band S11 at that corner."""
    rows = prediction["figures"][corner]["match"]
    return max(("stack_high", "stack_low"), key=lambda case: rows[case]["s11_band_db"])


def run(point, prediction, workdir="build/lna_check"):
    workdir = Path(workdir)
    corners = prediction["corners"]
    tt = prediction["figures"]["tt"]
    rg = prediction["rg_ohm"]
    stacked = _stacked_case(prediction)

    try:
        plain = lna_bench.run(lna.bench_values(point, prediction, "tt"), corners["tt"], workdir / "tt")
        with_rg = lna_bench.run(lna.bench_values(point, prediction, "tt", rg_ohm=rg), corners["tt"],
                                workdir / "tt_rg", analyses=("noise",))
        stack = lna_bench.run(lna.bench_values(point, prediction, "ss", stacked), corners["ss"],
                              workdir / f"ss_{stacked}", analyses=("match",))
        twotone = {name: lna_bench.run(lna.bench_values(point, prediction, name), corners[name],
                                       workdir / f"{name}_twotone", analyses=("twotone",))
                   for name in ("ss", "ff")}
    except (lna_bench.BenchError, ngspice.SimulationError) as error:
        raise CheckError(str(error)) from None

    results = []
    nominal = tt["match"]["nominal"]
    for frequency in (902, 915, 928):
        results.append(compare(f"s11_{frequency}_db", "tt", spectrum.s11_db(nominal["zin"][frequency]),
                               plain[f"s11_db_{frequency}"], TOLERANCES["s11_db"]))
        for part in ("re", "im"):
            predicted = getattr(nominal["zin"][frequency], "real" if part == "re" else "imag")
            results.append(compare(f"zin_{part}_{frequency}_ohm", "tt", predicted, plain[f"zin_{part}_{frequency}"],
                                   TOLERANCES["zin_ohm"]))
    results.append(compare("s11_band_db", "tt", nominal["s11_band_db"], plain["s11_band_db"], TOLERANCES["s11_db"]))
    results.append(compare("gain_db", "tt", tt["gain_db"], plain["gain_db"], TOLERANCES["gain_db"]))
    results.append(compare("nf_db", "tt", tt["nf_db"], plain["nf_db"], TOLERANCES["nf_db"]))
    for side in ("low", "high"):
        results.append(compare(f"iip3_{side}_dbm", "tt", tt["iip3"][side], plain[f"iip3_{side}_dbm"],
                               TOLERANCES["iip3_dbm"]))
    results.append(compare("iip3_dbm", "tt", tt["iip3"]["worse"], plain["iip3_dbm"], TOLERANCES["iip3_dbm"]))
    for name, figures in twotone.items():
        results.append(compare("iip3_dbm", name, prediction["figures"][name]["iip3"]["worse"], figures["iip3_dbm"],
                               TOLERANCES["iip3_dbm"]))
    results.append(compare("id_m1_ma", "tt", tt["bias"].id_a * 1e3, plain["id_m1_ua"] / 1e3, TOLERANCES["id_ma"],
                           relative=True))

    term = with_rg["nf_db"] - plain["nf_db"]
    results.append(compare("rg_term_db", "tt", tt["rg_term_db"], term, rg_tolerance(term)))

    rows = prediction["figures"]["ss"]["match"][stacked]
    results.append(compare(f"s11_915_db {stacked}", "ss", rows["s11_915_db"], stack["s11_db_915"],
                           TOLERANCES["s11_db"]))
    results.append(compare(f"s11_band_db {stacked}", "ss", rows["s11_band_db"], stack["s11_band_db"],
                           TOLERANCES["s11_db"]))
    return results, {"tt": plain, "tt_rg": with_rg, f"ss_{stacked}": stack, "ss_twotone": twotone["ss"],
                     "ff_twotone": twotone["ff"]}


def table(results):
    lines = [f"{'figure':<28}{'corner':>7}{'model':>10}{'bench':>10}{'diff':>9}{'allowed':>9}  result"]
    for item in results:
        allowed = item.tolerance * abs(item.simulated) if item.relative else item.tolerance
        lines.append(f"{item.name:<28}{item.corner:>7}{item.predicted:>10.3f}{item.simulated:>10.3f}"
                     f"{item.difference:>9.3f}{allowed:>9.3f}  {'held' if item.held else 'MISS'}")
    return "\n".join(lines)


def as_dicts(results):
    return [dict(asdict(item), difference=item.difference, held=item.held) for item in results]
