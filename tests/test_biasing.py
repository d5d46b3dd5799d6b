import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mouse_tuner import biasing, lookup, ngspice, reference
from mouse_tuner.lna import ModelError

REFERENCE = SimpleNamespace(p_fingers=2, p_finger_width_um=5.0)


class SquareLaw:
    """VGS = VT + sqrt(ID/W / K), with no VDS or VSB dependence unless asked."""

    def __init__(self, threshold=0.4, gain=1e-4, body=0.0):
        self.threshold, self.gain, self.body = threshold, gain, body

    def vgs(self, length, vds, vsb, id_w=None):
        return self.threshold + self.body * vsb + math.sqrt(id_w / self.gain)


# PFET COPIES

@pytest.mark.parametrize("current, fingers, width", [
    (5.0, 2, 5.0),  # one unit
    (25.0, 10, 5.0),  # whole units
    (28.0, 12, 4.665),  # 5.6 units in six, on the 5 nm grid
    (3.0, 2, 3.0),  # under one unit
])
def test_pfet_copy(current, fingers, width):
    assert biasing.pfet_copy(REFERENCE, current, 5.0) == (fingers, pytest.approx(width))


def test_pfet_copy_under_the_least_finger_fails():
    assert biasing.pfet_copy(REFERENCE, 0.425, 5.0)[1] == pytest.approx(0.425)
    with pytest.raises(ModelError, match="under the kit's least"):
        biasing.pfet_copy(REFERENCE, 0.415, 5.0)


# REPLICAS

def test_replica_resistor_puts_the_gate_at_its_target():
    table = SquareLaw()
    current, width = 3e-6, 4.5
    vgs = 0.4 + math.sqrt(current / width / 1e-4)
    ohm = biasing.replica(table, 0.5, width, 0.81, current)
    assert ohm == pytest.approx((0.81 - vgs) / current)


def test_replica_with_body_effect_settles():
    table = SquareLaw(body=0.2)
    current, width = 3e-6, 2.91
    ohm = biasing.replica(table, 0.35, width, 0.975, current)
    source = ohm * current
    assert source + table.vgs(0.35, 0.0, source, id_w=current / width) == pytest.approx(0.975, abs=1e-6)


def test_replica_below_its_own_vgs_fails():
    with pytest.raises(ModelError, match="its VGS alone"):
        biasing.replica(SquareLaw(), 0.5, 4.5, 0.4, 3e-6)


def test_diode_that_does_not_settle_fails():
    class Wandering:
        def vgs(self, length, vds, vsb, id_w=None):
            return 1.5 - vds  # a fixed point at 0.75 V that the iteration never reaches

    with pytest.raises(ModelError, match="did not settle"):
        biasing.diode_vgs(Wandering(), 0.5, 1e-6, 0.0)


# BIAS CURRENTS

CASES = Path(__file__).resolve().parent / "cases"
SLICE = CASES / "tables_slice_tt.npz"


class Exponential:
    """A table of ID per um that rises by e every 40 mV of VGS and by LAMBDA per V of VDS, on a
    grid like that of the tables."""

    LAMBDA = 0.5

    def __init__(self):
        self.axes = {"L": np.array([1.0]), "VGS": np.round(np.arange(0.2, 0.91, 0.01), 2),
                     "VDS": np.array([0.05, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]), "VSB": np.array([0.0, 0.2, 0.4])}
        self.source = "exponential"

    def at(self, name, length, vgs, vds, vsb):
        assert name == "ID"
        return 1e-7 * math.exp((vgs - 0.4) / 0.04) * (1 + self.LAMBDA * vds)


def test_copy_current_on_a_table_point_is_the_table_value():
    table = lookup.load(SLICE)
    found = biasing.copy_current(table, 0.35, 10.0, 0.55, 0.5)
    assert found == pytest.approx(10.0 * table.at("ID", 0.35, 0.55, 0.5, 0.0), rel=1e-9)


def test_copy_current_between_drain_points_by_hand():
    # halfway between VSD 0.4 V and 0.6 V, ln ID is interpolated: the geometric mean
    table = Exponential()
    low, high = table.at("ID", 1.0, 0.57, 0.4, 0.0), table.at("ID", 1.0, 0.57, 0.6, 0.0)
    assert biasing.copy_current(table, 1.0, 6.0, 0.57, 0.5) == pytest.approx(6.0 * math.sqrt(low * high), rel=1e-9)
    assert biasing.copy_current(table, 1.0, 6.0, 0.57, 0.5, factor=1.13) == pytest.approx(
        1.13 * 6.0 * math.sqrt(low * high), rel=1e-9)


@pytest.mark.parametrize("master_um, more", [(0.5, False), (200.0, True)])
def test_copy_into_a_diode_above_or_below_the_reference(master_um, more):
    """A narrow master's gate sits high, so its copy has less VSD than the reference diode and
    carries less than its width ratio; a wide master's gate sits low and its copy carries more."""
    pfet, nfet, vdd, vsg, width = Exponential(), Exponential(), 1.2, 0.57, 10.0
    nominal = width * pfet.at("ID", 1.0, vsg, vsg, 0.0)
    gate, current = biasing.diode_node(nfet, 1.0, master_um, lambda vsd: width * pfet.at("ID", 1.0, vsg, vsd, 0.0),
                                       vdd)
    assert master_um * reference._current(nfet, 1.0, gate, gate, 0.0) == pytest.approx(current, rel=1e-5)
    assert current == pytest.approx(width * pfet.at("ID", 1.0, vsg, vdd - gate, 0.0), rel=1e-9)
    assert bool(vdd - gate > vsg) is more
    assert bool(current > nominal) is more
    # the whole correction is the pfet's output conductance over the VSD difference
    assert current / nominal == pytest.approx((1 + Exponential.LAMBDA * (vdd - gate)) / (1 + Exponential.LAMBDA * vsg),
                                              rel=1e-3)


def test_copy_outside_the_drain_axis_fails():
    with pytest.raises(lookup.TableError):
        biasing.copy_current(Exponential(), 1.0, 6.0, 0.57, 1.3)


def test_diode_with_no_room_fails():
    with pytest.raises(ModelError, match="no room"):
        biasing.diode_node(Exponential(), 1.0, 10.0, lambda vsd: 1e-6, 0.2)


def test_tail_follows_the_pair_gate():
    table = Exponential()
    point = SimpleNamespace(tail_length_um=1.0, tail_width_um=100.0, tail_vds_v=0.2, pair_length_um=1.0,
                            pair_vds_v=0.2, pair_width_um=100.0)
    point_vgs = SquareLaw()
    table.vgs = point_vgs.vgs
    current, tail_v = biasing.tail_current(table, point, 500.0, 0.5, 0.9)
    side = current / 2
    assert tail_v == pytest.approx(0.9 - point_vgs.vgs(1.0, 0.2, 0.0, id_w=side / 100.0) - side * 500.0, abs=1e-5)
    assert current == pytest.approx(100.0 * reference._current(table, 1.0, 0.5, tail_v, 0.0), rel=1e-4)
    higher, higher_v = biasing.tail_current(table, point, 500.0, 0.5, 0.95)
    assert higher_v > tail_v and higher > current


def test_supply_adds_every_branch():
    found = biasing.Currents(corner="tt", reference_ua=10.0, m1_source_ua=25.0, m1_ref_v=0.59, vcas_v=0.93,
                             m1_ma=0.46, tail_source_ua=4.8, tail_ref_v=0.54, pair_gate_v=0.8, tail_v=0.19,
                             tail_ma=0.16, replicas_ua=(3.3, 3.0, 3.1))
    assert found.supply_ma == pytest.approx(0.46 + 0.16 + 1e-3 * (10.0 + 25.0 + 4.8 + 9.4))


# FINGER WIDTH

def width_context(tmp_path):
    geometry = SimpleNamespace(info={"fingers": 2, "finger_width_um": 5.0})
    corner = ngspice.corners()["tt"]
    return SimpleNamespace(corners={"tt": corner}, workdir=tmp_path, widths={}, runs=0,
                           devices={"tt": SimpleNamespace(nfet=geometry, pfet=geometry)},
                           bias={"tt": SimpleNamespace(vsg_v=0.572)})


@pytest.mark.parametrize("spec", [("jfet", 1.0, 5.0, 2), ("pfet", 1.0, 0.2, 2), ("pfet", 1.0, 3.0, 0),
                                  ("nfet", 0.5, 4.79, True)])
def test_garbled_finger_width_fails(tmp_path, spec):
    ctx = width_context(tmp_path)
    with pytest.raises(ModelError, match="finger width is measured"):
        biasing.width_factors(ctx, [spec])
    assert ctx.runs == 0


def test_finger_widths_in_ngspice(tmp_path):
    """The tables' own geometry comes out at 1, and 3 um pfet fingers at about 13 % more per um
    (1.133 at tt in the run of the front end's copies)."""
    ctx = width_context(tmp_path)
    own, narrow = ("nfet", 0.35, 5.0, 2), ("pfet", 1.0, 3.0, 2)
    found = biasing.width_factors(ctx, [own, narrow])["tt"]
    assert found[own] == pytest.approx(1.0, abs=1e-6)
    assert found[narrow] == pytest.approx(1.133, rel=0.02)
    runs = ctx.runs
    assert biasing.width_factors(ctx, [narrow])["tt"][narrow] == found[narrow]
    assert ctx.runs == runs


def test_replica_gate_by_hand():
    table = SquareLaw()
    table.axes = {"VGS": np.array([0.2, 1.2])}

    def feed(gate):
        return 3e-6 * (1 + 0.5 * (1.2 - gate))

    gate, current = biasing.replica_node(table, 0.5, 4.8, 70e3, feed, 1.2)
    assert current == pytest.approx(feed(gate), rel=1e-12)
    assert gate == pytest.approx(current * 70e3 + 0.4 + math.sqrt(current / 4.8 / 1e-4), abs=1e-6)


# REPLICAS SIZED FOR THEIR COPY'S CURRENT

def replica_context(monkeypatch, copy_ua, copy_factor, own_factor):
    """A context whose replica copy carries copy_ua times copy_factor, and whose replica has own_factor."""
    ctx = SimpleNamespace(corners={"tt": SimpleNamespace(vdd=1.2, process="tt")},
                          bias={"tt": SimpleNamespace(vsg_v=0.57, core_ua=5.0)},
                          reference=SimpleNamespace(p_length_um=1.0, p_fingers=2, p_finger_width_um=5.0),
                          tables={"tt": SquareLaw(body=0.1)}, devices={"tt": SimpleNamespace(pfet=None)})
    monkeypatch.setattr(biasing, "width_factors", lambda ctx, wanted: {
        "tt": {spec: copy_factor if spec[0] == "pfet" else own_factor for spec in wanted}})
    monkeypatch.setattr(biasing, "copy_current",
                        lambda pfet, length, width, vsg, vsd, factor=1.0: factor * copy_ua * 1e-6)
    return ctx


def test_replica_resistor_for_the_copys_own_current_by_hand(monkeypatch):
    ctx = replica_context(monkeypatch, 3.1, 1.05, 1.1)
    ohm = biasing.replica_ohm(ctx, 0.5, 4.5, 0.81)
    current = 3.1e-6 * 1.05
    source = ohm * current
    assert source + biasing.diode_vgs(ctx.tables["tt"], 0.5, current / (4.5 * 1.1), source) == pytest.approx(0.81,
                                                                                                             abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 3.3), (3.3, 3.0)])
def test_more_copy_current_takes_less_resistor(monkeypatch, first, second):
    found = {}
    for copy_ua in (first, second):
        found[copy_ua] = biasing.replica_ohm(replica_context(monkeypatch, copy_ua, 1.0, 1.0), 0.5, 4.5, 0.81)
    assert found[3.3] < found[3.0]


def test_replica_whose_copy_has_no_room_fails(monkeypatch):
    ctx = replica_context(monkeypatch, 3.0, 1.0, 1.0)

    def outside(*arguments, **keywords):
        raise lookup.TableError("VDS = 0.02 V is outside the table")

    monkeypatch.setattr(biasing, "copy_current", outside)
    with pytest.raises(ModelError, match="the replica for 1.150 V"):
        biasing.replica_ohm(ctx, 0.5, 4.5, 1.15)
