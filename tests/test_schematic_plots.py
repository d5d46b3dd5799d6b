import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import cli, plot, schematic_plots
from mouse_tuner.schematic_plots import PlotError

CASES = Path(__file__).parent / "cases"
LIMITS = CASES / "schematic_plots_limits.toml"
COMMIT = "250fac2"
SVG = "{http://www.w3.org/2000/svg}"

# FEEDTHROUGH OF THE SAMPLES, BY CORNER
# The LO bin is read over 456 LO periods, into which the IF tones leak a few mdB, so levels are held to 0.01 dB.
LEVELS_DBC = (-44.0, -47.0, -52.0)
ORDERS = {"tt": (0, 1, 2), "ss": (2, 1, 0), "ff": (1, 0, 2)}
WORST_SAMPLE = {"tt": 1, "ss": 3, "ff": 2}


def convert_wave(path, lo_dbc):
    step = 0.5e-6 / (913 * 22)
    time = 0.2e-6 + step * np.arange(20087)
    if_2mhz = 0.1
    if_out = (if_2mhz * np.cos(2 * np.pi * 2e6 * time) + 0.09 * np.cos(2 * np.pi * 10e6 * time)
              + if_2mhz * 10 ** (lo_dbc / 20) * np.cos(2 * np.pi * 913e6 * time))
    idd = np.full(time.size, 0.7e-3)
    np.savetxt(path, np.column_stack([time, if_out, time, idd]), fmt="% .10e")
    return path


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("waves")
    return [convert_wave(folder / f"convert_{index}.txt", level) for index, level in enumerate(LEVELS_DBC)]


def link(path, target):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.symlink_to(target)


@pytest.fixture
def run(tmp_path, waves):
    root = tmp_path / "frontend"
    spec = root / "spec"
    for corner, order in ORDERS.items():
        link(spec / "match" / corner / "match.txt", CASES / "schematic_plots_match.txt")
        link(spec / "noise" / corner / "noise.txt", CASES / "schematic_plots_noise.txt")
        link(spec / "noise" / corner / "noise_gain.txt", CASES / "schematic_plots_noise_gain.txt")
        for number, index in enumerate(order, 1):
            link(spec / "convert" / f"{corner}_sample_{number}" / "convert.txt", waves[index])
    return root


# BINS

@pytest.mark.parametrize("values", [[-46.0, -45.9, -47.5, -44.0, -46.000001], [-46.000001, -44.0, -47.5, -45.9, -46.0]])
def test_a_value_on_a_bin_edge_counts_in_the_bin_above(values):
    assert plot.bins(values, 2.0) == [(-48.0, 2), (-46.0, 2), (-44.0, 1)]


def test_a_quotient_rounded_under_an_edge_still_counts_above_it():
    assert plot.bins([0.3, 0.29999], 0.1) == [(0.2, 1), (0.3, 1)]


def test_empty_bins_between_values_are_kept():
    assert plot.bins([-50.0, -43.0], 2.0) == [(-50.0, 1), (-48.0, 0), (-46.0, 0), (-44.0, 1)]


@pytest.mark.parametrize("values, width", [([], 2.0), ([-45.0, math.nan], 2.0), ([-45.0], 0.0)])
def test_bins_refuse_no_value_a_nan_or_no_width(values, width):
    with pytest.raises(ValueError):
        plot.bins(values, width)


# PLOTS

def test_histogram_has_a_bar_per_filled_bin_and_the_limit():
    text = plot.histogram("t", "x", "count", [-50.0, -43.0, -43.5], 2.0, references=[("limit -40 dBc", -40.0)])
    root = ElementTree.fromstring(text)
    assert len(root.findall(f"{SVG}rect")) == 2 + 2  # background and frame
    assert "limit -40 dBc" in text


def test_an_empty_histogram_is_refused():
    with pytest.raises(ValueError, match="nothing to plot"):
        plot.histogram("empty", "x", "count", [], 2.0)


def test_a_reference_line_widens_the_range_to_reach_it():
    text = plot.lines("t", "x", "y", {"a": ([1, 2], [-20.0, -15.0])}, references=[("limit -10 dB", -10.0)])
    assert ">-10<" in text and "limit -10 dB" in text
    with pytest.raises(ValueError, match="reference"):
        plot.lines("t", "x", "y", {"a": ([1, 2], [-20.0, -15.0])}, references=[("limit", math.nan)])


# WORST AND MEDIAN

@pytest.mark.parametrize("values, sample", [([-50.0, -44.0, -47.0, -60.0], 2), ([-60.0, -47.0, -44.0, -50.0], 3)])
def test_spread_picks_the_highest_and_the_median_in_either_order(values, sample):
    found = schematic_plots.spread(values)
    assert (found.worst, found.worst_sample, found.median) == (-44.0, sample, -48.5)


@pytest.mark.parametrize("values", [[], [-44.0, math.nan]])
def test_spread_refuses_no_sample_or_a_nan(values):
    with pytest.raises(PlotError):
        schematic_plots.spread(values)


# LIMITS

def test_limits_are_read_from_the_file():
    assert schematic_plots.limits(LIMITS) == schematic_plots.Limits(-10.0, 3.5, -40.0, 3)


@pytest.mark.parametrize("path, message", [(CASES / "schematic_plots_limits_no_samples.toml", "no samples"),
                                           (CASES / "schematic_plots_garbled.txt", "can't parse"),
                                           (CASES / "schematic_plots_none.toml", "no limits file")])
def test_limits_missing_or_garbled_fail(path, message):
    with pytest.raises(PlotError, match=message):
        schematic_plots.limits(path)


# RUNS

def test_a_run_gives_three_plots_with_the_worst_sample_at_each_corner(run):
    plots = schematic_plots.build(run, COMMIT, LIMITS)
    assert list(plots.files) == ["frontend_s11.svg", "frontend_noise.svg", "frontend_feedthrough_ff.svg"]
    for text in plots.files.values():
        first, rest = text.split("\n", 1)
        assert first == (f"<!-- Generated by `mouse-tuner plots` from {run} (signoff run at commit {COMMIT}); "
                         f"do not edit. -->")
        ElementTree.fromstring(rest)
    for corner, order in ORDERS.items():
        assert plots.feedthrough[corner] == pytest.approx([LEVELS_DBC[index] for index in order], abs=0.01)
        spread = plots.spreads[corner]
        assert spread.worst_sample == WORST_SAMPLE[corner]
        assert spread.worst == pytest.approx(-44.0, abs=0.01)
        assert spread.median == pytest.approx(-47.0, abs=0.01)
    assert "worst -44.00 dBc (sample 2), median -47.00 dBc" in plots.files["frontend_feedthrough_ff.svg"]


def test_a_missing_sample_fails(run):
    (run / "spec/convert/ff_sample_3/convert.txt").unlink()
    (run / "spec/convert/ff_sample_3").rmdir()
    with pytest.raises(PlotError, match="1 of the 3 samples at ff are missing .ff_sample_3"):
        schematic_plots.feedthrough(run / "spec", "ff", 3)


def test_a_sample_past_the_count_fails(run, waves):
    link(run / "spec/convert/ff_sample_4/convert.txt", waves[0])
    with pytest.raises(PlotError, match="ff_sample_4 lies outside the 3 samples"):
        schematic_plots.feedthrough(run / "spec", "ff", 3)


def test_a_garbled_sample_fails(run):
    path = run / "spec/convert/ff_sample_2/convert.txt"
    path.unlink()
    path.symlink_to(CASES / "schematic_plots_garbled.txt")
    with pytest.raises(PlotError, match="ff_sample_2/convert.txt: can't parse"):
        schematic_plots.feedthrough(run / "spec", "ff", 3)


def test_an_empty_match_fails(run):
    path = run / "spec/match/ss/match.txt"
    path.unlink()
    path.symlink_to(CASES / "schematic_plots_empty.txt")
    with pytest.raises(PlotError, match="ss/match.txt: the waveform is empty"):
        schematic_plots.build(run, COMMIT, LIMITS)


def test_a_run_without_noise_at_a_corner_fails(run):
    for path in (run / "spec/noise/tt").iterdir():
        path.unlink()
    (run / "spec/noise/tt").rmdir()
    with pytest.raises(PlotError, match="no noise run at tt"):
        schematic_plots.build(run, COMMIT, LIMITS)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(PlotError, match="no spec runs"):
        schematic_plots.build(tmp_path / "frontend", COMMIT, LIMITS)


@pytest.mark.parametrize("commit", ["250fac", "a" * 41, "HEAD", "250FAC2", "250fac2 "])
def test_a_commit_that_is_not_a_hash_fails(tmp_path, commit):
    with pytest.raises(PlotError, match="hex digits"):
        schematic_plots.header(tmp_path, commit)


# COMMAND

def test_the_command_prints_the_spread_and_writes_the_plots(run, tmp_path, capsys):
    out = tmp_path / "plots"
    assert cli.main(["plots", "--signoff", str(run), "--commit", COMMIT, "--limits", str(LIMITS),
                     "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[2].split() == ["tt", "-44.00", "1", "-47.00"]
    assert printed[-1] == f"wrote {out / 'frontend_feedthrough_ff.svg'}"
    assert sorted(path.name for path in out.iterdir()) == ["frontend_feedthrough_ff.svg", "frontend_noise.svg",
                                                           "frontend_s11.svg"]


def test_the_command_needs_a_commit(run):
    with pytest.raises(SystemExit):
        cli.main(["plots", "--signoff", str(run), "--limits", str(LIMITS)])
