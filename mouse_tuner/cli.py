"""The mouse-tuner command."""

import argparse
import json
import sys
from pathlib import Path

from . import design as design_file
from . import ngspice


def _generate(arguments):
    from . import frontend_bench, ideal_switch, layout, netlist

    point = design_file.load(arguments.design)

    # render everything before writing anything
    # The quad and its layout come first, so that a design file without the sized tables still
    # fails on the quad's own errors.
    outputs = {
        Path(arguments.cells) / "gilbert_quad.spice": netlist.quad_spice(point),
        Path(arguments.layout) / "gilbert_quad.tcl": layout.quad_tcl(point),
        **{Path(arguments.cells) / f"{name}.spice": text for name, text in netlist.cells(point).items()
           if name != "gilbert_quad"},
        Path(arguments.layout) / "lna_core.tcl": layout.lna_core_tcl(point),
        Path(arguments.layout) / "reference.tcl": layout.reference_tcl(point),
        **{Path(arguments.benches) / name: text for name, text in frontend_bench.decks_of(point).items()},
        Path(arguments.benches) / "ideal_switch_double.sp": ideal_switch.deck("double"),
        Path(arguments.benches) / "ideal_switch_single.sp": ideal_switch.deck("single"),
    }
    for path, text in outputs.items():
        design_file.write_atomic(path, text)
        print(f"wrote {path}")


def _ideal_switch(arguments):
    from . import ideal_switch

    try:
        figures = ideal_switch.run(Path(arguments.workdir), gm_rd=arguments.gm_rd)
    except ideal_switch.BenchError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def _tables(arguments):
    import time

    from . import tables

    if arguments.slice:
        command = f"mouse-tuner tables --slice {arguments.slice} --from {arguments.source}"
    else:
        command = (f"mouse-tuner tables --out {arguments.out} --devices {' '.join(arguments.devices)} "
                   f"--corners {' '.join(arguments.corners)}")
        if arguments.parallel is not None:
            command += f" --parallel {arguments.parallel}"
    start = time.monotonic()
    try:
        if arguments.slice:
            for path in tables.cut_slice(arguments.source, arguments.slice, command):
                print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB)")
            failures = {}
        else:
            written, failures = tables.build(arguments.out, arguments.devices, arguments.corners,
                                             arguments.parallel, command)
            for path in written:
                print(f"wrote {path}")
            runs = len(arguments.devices) * len(arguments.corners) * len(tables.L_UM) * len(tables.Axes().points())
            print(f"{runs} ngspice runs, {min(runs, arguments.parallel or tables.ngspice.workers())} at a time")
    except tables.TableError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(f"wall time {time.monotonic() - start:.1f} s")
    if failures:
        lines = [f"mouse-tuner: no table for {device} at {corner}: {error}"
                 for (device, corner), error in failures.items()]
        raise SystemExit("\n".join(lines))


def _lna(arguments):
    import json

    from . import lna, lna_check, network, ngspice

    point = design_file.load(arguments.design)
    if point.lna is None:
        raise SystemExit(f"mouse-tuner: {arguments.design} has no [lna] table")
    try:
        prediction = lna.predict(point.lna, arguments.tables, arguments.workdir)
        print(lna.report(point.lna, prediction))
        result = {"prediction": lna.summary(point.lna, prediction)}
        if arguments.check:
            results, simulated = lna_check.run(point.lna, prediction, arguments.workdir + "/check")
            print()
            print(lna_check.table(results))
            misses = [item for item in results if not item.held]
            print(f"{len(results) - len(misses)} comparisons held, {len(misses)} missed")
            result["comparisons"] = lna_check.as_dicts(results)
            result["simulated"] = simulated
    except (lna.ModelError, lna_check.CheckError, network.NetworkError, ngspice.SimulationError) as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    path = Path(arguments.workdir) / "lna.json"
    design_file.write_atomic(path, json.dumps(result, indent=1, default=str) + "\n")
    print(f"wrote {path}")


def _size(arguments):
    from . import sizer

    command = "mouse-tuner size" + (" --best" if arguments.best else "")
    if arguments.total_ma != sizer.TOTAL_MA:
        command += f" --total-ma {arguments.total_ma:g}"
    try:
        text, data = sizer.size(arguments.tables, arguments.limits, arguments.overrides, arguments.workdir,
                                arguments.total_ma, arguments.best, command)
    except sizer.ERRORS as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    summary = sizer.report(data)
    print()
    print(summary)
    design_file.write_atomic(Path(arguments.workdir) / "report.txt", summary + "\n")
    design_file.write_atomic(arguments.out, text)
    print(f"wrote {arguments.out}")
    if data["misses"]:
        print(f"{len(data['misses'])} row and corner pairs are missed; they are listed in {arguments.out}")


def _trade(arguments):
    import json
    import tomllib

    from . import sizer

    command = "mouse-tuner trade"
    try:
        sections = tomllib.loads(Path(arguments.design).read_text())
        ctx = sizer.context(arguments.tables, arguments.limits, arguments.workdir)
        point = sizer.point_of(ctx, sections)
        rows = sizer.trade(ctx, point)
        first, second = sizer.trade_plots(rows, command)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"mouse-tuner: {arguments.design}: {error}") from None
    except sizer.ERRORS as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    folder = Path(arguments.plots)
    design_file.write_atomic(folder / "sizing_rl.svg", first)
    design_file.write_atomic(folder / "sizing_degeneration.svg", second)
    design_file.write_atomic(Path(arguments.workdir) / "trade.json", json.dumps(rows, indent=1) + "\n")
    keys = list(rows[0])
    print("".join(f"{key:>16}" for key in keys))
    for row in rows:
        print("".join(f"{value:>16.2f}" if isinstance(value, float) else f"{value:>16}" for value in row.values()))
    print(f"wrote {folder / 'sizing_rl.svg'} and {folder / 'sizing_degeneration.svg'}; {ctx.runs} ngspice runs")


def _time_convert(arguments):
    from . import timing

    try:
        result = timing.run(workdir=arguments.workdir, design_path=arguments.design,
                            repeats=arguments.repeats, corner=arguments.corner, quad=arguments.quad,
                            split_fingers=arguments.split_fingers)
    except timing.TimingError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None

    fingers = "each finger an instance" if result["split_fingers"] else "fingers by nf"
    print(f"quad {result['quad']}, LNA and RF pair {fingers}, corner {result['corner']}")
    print(", ".join(f"{count} {kind}" for kind, count in sorted(result["elements"].items())))
    print(f"{'run':<16}{'wall s':>8}{'cpu s':>8}{'nproc':>7}{'load':>7}")
    for row in result["rows"]:
        print(f"{row['kind'] + ' ' + str(row['run']):<16}{row['wall_s']:>8.2f}{row['cpu_s']:>8.2f}"
              f"{row['nproc']:>7}{row['load_1min']:>7.2f}")
    plan = result["budget"]
    print(f"{plan['runs']} runs, {plan['parallel']} at a time, at the slowest convert run: "
          f"{plan['minutes']:.1f} min (sign-off budget {timing.SIGNOFF_BUDGET_MIN} min, "
          f"CI limit {timing.CI_LIMIT_MIN} min)")


def _figures(arguments):
    from . import figures

    try:
        folder = figures.bench_folder(arguments.folder)
        text = figures.print_figures(figures.main_figures(arguments.bench, folder))
    except figures.FigureError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(text)


def _touchstone(arguments):
    import time

    from . import ngspice, touchstone

    start = time.monotonic()
    try:
        ports = touchstone.build(arguments.design, arguments.out, arguments.workdir, arguments.corners)
        rows = {port.corner: [port.s11_db(hertz) for hertz in touchstone.REPORTED_HZ] for port in ports}
    except (touchstone.TouchstoneError, ngspice.SimulationError) as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(f"{'S11 dB':<8}" + "".join(f"{hertz / 1e6:>9.0f} MHz" for hertz in touchstone.REPORTED_HZ))
    for corner, values in rows.items():
        print(f"{corner:<8}" + "".join(f"{value:>13.2f}" for value in values))
    for port in ports:
        print(f"wrote {port.path}")
    print(f"{len(ports)} ngspice runs, wall time {time.monotonic() - start:.1f} s")


def _compare(arguments):
    from . import compare

    if arguments.bias:
        try:
            found = compare.bias(arguments.design, Path(arguments.workdir) / "bias", arguments.parallel)
        except compare.CompareError as error:
            raise SystemExit(f"mouse-tuner: {error}") from None
        print(compare.bias_table(found), end="")
        path = Path(arguments.workdir) / "bias" / "bias.json"
        design_file.write_atomic(path, json.dumps(found, indent=1) + "\n")
        print(f"wrote {path}")
        return
    try:
        outcome = compare.run(arguments.design, arguments.workdir, arguments.parallel)
    except compare.CompareError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(compare.report(outcome), end="")
    for path in compare.write(outcome, arguments.workdir):
        print(f"wrote {path}")
    if outcome.failures:
        raise SystemExit(f"mouse-tuner: {len(outcome.failures)} comparisons could not be made")


def _gain_stages(arguments):
    from . import gain_stages, sizer

    try:
        point = design_file.load(arguments.design)
        ctx = sizer.context(arguments.tables, arguments.limits, Path(arguments.workdir) / "sizing")
        model_point = gain_stages.model_point(ctx, point)
        corners = ngspice.corners(arguments.limits)
        simulated = gain_stages.run(point, {name: corners[name] for name in gain_stages.CORNERS}, arguments.workdir,
                                    arguments.parallel)
        tail_ma = {name: printed["op_tail_ma"] for name, (_, printed) in simulated.items()}
        sized = gain_stages.model(ctx, model_point)
        at_tail = gain_stages.model(ctx, model_point, tail_ma=tail_ma)
    except (gain_stages.StageError, ngspice.SimulationError, design_file.DesignError, *sizer.ERRORS) as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    sections = []
    for name in gain_stages.CORNERS:
        stages, printed = simulated[name]
        sections.append(f"{name}, tail {printed['op_tail_ma']:.4f} mA simulated\n"
                        + gain_stages.table([("model", sized[name]), ("model, sim tail", at_tail[name]),
                                             ("simulated", stages)]))
    text = "\n\n".join(sections) + "\n"
    print(text, end="")
    path = Path(arguments.workdir) / "report.txt"
    design_file.write_atomic(path, text)
    print(f"wrote {path}")


def _crossings(arguments):
    from . import crossings

    try:
        outcome = crossings.study(arguments.design, arguments.limits, arguments.pending, arguments.workdir,
                                  arguments.parallel, arguments.only)
    except (crossings.CrossingError, ngspice.SimulationError) as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(outcome["report"], end="")
    for path in crossings.write(outcome, arguments.workdir):
        print(f"wrote {path}")
    if outcome["status"]:
        raise SystemExit("mouse-tuner: the crossings failed (a run failed, a miss is not listed in "
                         "signoff/pending, or a listed miss is met)")


def _extracted(arguments):
    from . import extracted

    try:
        text, failed = extracted.study(arguments.design, arguments.netlist, arguments.cell, arguments.limits,
                                       arguments.workdir, arguments.parallel, arguments.rg_ohm)
    except (extracted.StudyError, ngspice.SimulationError) as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(text, end="")
    print(f"wrote {arguments.workdir}/report.txt")
    if failed:
        raise SystemExit("mouse-tuner: a run of the extracted study failed")


def _plots(arguments):
    from . import schematic_plots

    try:
        plots = schematic_plots.build(arguments.signoff, arguments.commit, arguments.limits)
    except schematic_plots.PlotError as error:
        raise SystemExit(f"mouse-tuner: {error}") from None
    print(schematic_plots.report(plots))
    for name, text in plots.files.items():
        path = Path(arguments.out) / name
        design_file.write_atomic(path, text)
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mouse-tuner")
    commands = parser.add_subparsers(dest="command", required=True)

    generate = commands.add_parser("generate", help="write the netlists and layout scripts of the design point")
    generate.add_argument("--design", default="design/frontend.toml")
    generate.add_argument("--cells", default="cells")
    generate.add_argument("--layout", default="layout")
    generate.add_argument("--benches", default="benches")
    generate.set_defaults(run=_generate)

    switch = commands.add_parser("ideal-switch", help="run the ideal-switch bench in ngspice")
    switch.add_argument("--workdir", default="build/ideal_switch")
    switch.add_argument("--gm-rd", type=float, default=1.0)
    switch.set_defaults(run=_ideal_switch)

    timed = commands.add_parser("time-convert", help="time one convert-length transient at a corner, model load included")
    timed.add_argument("--design", default="design/frontend.toml")
    timed.add_argument("--workdir", default="build/timing")
    timed.add_argument("--repeats", type=int, default=3)
    timed.add_argument("--corner", default="ss")
    timed.add_argument("--quad", default="auto", choices=["auto", "extracted", "schematic", "stand-in"])
    timed.add_argument("--split-fingers", action="store_true",
                       help="write the LNA and RF pair one instance per finger, as an extraction does")
    timed.set_defaults(run=_time_convert)

    lookup = commands.add_parser("tables", help="sweep the gm/ID lookup tables in ngspice")
    lookup.add_argument("--out", default="build/tables")
    lookup.add_argument("--devices", nargs="+", default=["nfet_01v8_lvt", "pfet_01v8_lvt"])
    lookup.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    lookup.add_argument("--parallel", type=int, default=None, help="runs at a time, all cores by default")
    lookup.add_argument("--slice", metavar="OUT", help="cut the test slice from existing tables instead")
    lookup.add_argument("--from", dest="source", default="build/tables", help="tables to cut the slice from")
    lookup.set_defaults(run=_tables)

    model = commands.add_parser("lna", help="predict the LNA's match, gain, noise figure and IIP3 from the tables")
    model.add_argument("--design", default="design/frontend.toml")
    model.add_argument("--tables", default="build/tables")
    model.add_argument("--workdir", default="build/lna")
    model.add_argument("--check", action="store_true", help="hold the prediction against the LNA-only testbench at tt")
    model.set_defaults(run=_lna)

    sizing = commands.add_parser("size", help="size the front end from the tables and write the design file")
    sizing.add_argument("--tables", default="build/tables")
    sizing.add_argument("--limits", default="signoff/frontend.limits.toml")
    sizing.add_argument("--overrides", default="design/overrides.toml")
    sizing.add_argument("--out", default="design/frontend.toml")
    sizing.add_argument("--workdir", default="build/sizing")
    sizing.add_argument("--total-ma", type=float, default=0.72, help="supply budget at tt")
    sizing.add_argument("--best", action="store_true", help="write the best point even where it misses a row")
    sizing.set_defaults(run=_size)

    traded = commands.add_parser("trade", help="move RL, the pair's degeneration and area, and the twin about the point")
    traded.add_argument("--design", default="design/frontend.toml")
    traded.add_argument("--tables", default="build/tables")
    traded.add_argument("--limits", default="signoff/frontend.limits.toml")
    traded.add_argument("--workdir", default="build/trade")
    traded.add_argument("--plots", default="doc")
    traded.set_defaults(run=_trade)

    figured = commands.add_parser("figures", help="print the figures of a finished bench run as name = value lines")
    figured.add_argument("bench", help="convert, twotone, switching, match, noise or startup")
    figured.add_argument("--folder", default=None, help="the run's folder, $SIGNOFF_DIR by default")
    figured.set_defaults(run=_figures)

    compared = commands.add_parser("compare", help="hold the sizer's predictions against simulations of the front end")
    compared.add_argument("--design", default="design/frontend.toml")
    compared.add_argument("--workdir", default="build/compare")
    compared.add_argument("--parallel", type=int, default=None, help="runs at a time, all cores by default")
    compared.add_argument("--bias", action="store_true",
                          help="the supply and the bias currents at tt, ss, ff and hot_low in place of the comparisons")
    compared.set_defaults(run=_compare)

    port = commands.add_parser("touchstone", help="write the front end's input S11 at each corner as Touchstone files")
    port.add_argument("--design", default="design/frontend.toml")
    port.add_argument("--out", default="doc/touchstone")
    port.add_argument("--workdir", default="build/touchstone")
    port.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    port.set_defaults(run=_touchstone)

    staged = commands.add_parser("gain-stages", help="the conversion gain stage by stage, model against probes on "
                                                     "the convert transient at tt, ss and ff")
    staged.add_argument("--design", default="design/frontend.toml")
    staged.add_argument("--tables", default="build/tables")
    staged.add_argument("--limits", default="signoff/frontend.limits.toml")
    staged.add_argument("--workdir", default="build/gain_stages")
    staged.add_argument("--parallel", type=int, default=None, help="runs at a time, all cores by default")
    staged.set_defaults(run=_gain_stages)

    crossed = commands.add_parser("crossings", help="run every bench at each crossing and hold it against every limit")
    crossed.add_argument("--design", default="design/frontend.toml")
    crossed.add_argument("--limits", default="signoff/frontend.limits.toml")
    crossed.add_argument("--pending", default="signoff/pending")
    crossed.add_argument("--workdir", default="build/crossings")
    crossed.add_argument("--parallel", type=int, default=None, help="runs at a time, all cores by default")
    crossed.add_argument("--only", nargs="+", default=None, help="these crossings alone, while working")
    crossed.set_defaults(run=_crossings)

    study = commands.add_parser("extracted", help="the match and noise benches with an extracted cell against "
                                                  "its schematic at tt, ss and ff")
    study.add_argument("--design", default="design/frontend.toml")
    study.add_argument("--cell", default="lna_core")
    study.add_argument("--netlist", default=None, help="the extracted cell, build/extracted/CELL.spice by default")
    study.add_argument("--limits", default="signoff/frontend.limits.toml")
    study.add_argument("--workdir", default="build/extracted_study")
    study.add_argument("--parallel", type=int, default=None, help="runs at a time, all cores by default")
    study.add_argument("--rg-ohm", type=float, default=None,
                       help="M1's gate resistance from the drawn layout, run as a third view")
    study.set_defaults(run=_extracted)

    plotted = commands.add_parser("plots", help="plot S11, noise figure and LO feedthrough of a finished signoff run")
    plotted.add_argument("--signoff", default="build/signoff/frontend", help="the signoff run's folder")
    plotted.add_argument("--commit", required=True, help="the commit the signoff run was made at")
    plotted.add_argument("--limits", default="signoff/frontend.limits.toml")
    plotted.add_argument("--out", default="doc")
    plotted.set_defaults(run=_plots)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except design_file.DesignError as error:
        print(f"mouse-tuner: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
