import math
from types import SimpleNamespace

import pytest

from mouse_tuner import biasing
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
