from pathlib import Path

import pytest

from mouse_tuner import lookup

CASES = Path(__file__).parent / "cases"
SLICE = CASES / "tables_slice_tt.npz"  # written by mouse-tuner tables --slice

# BIAS
LENGTH_UM = 0.35
VDS_V = 0.6
VSB_V = 0.0


@pytest.fixture(scope="module")
def table():
    if not SLICE.is_file():
        pytest.fail(f"{SLICE} is missing, make it with mouse-tuner tables --slice")
    return lookup.load(SLICE)


def test_slice_is_the_nfet_at_tt(table):
    assert table.device == "sky130_fd_pr__nfet_01v8_lvt"
    assert table.corner == "tt"
    assert table.temp_c == 27


def test_gm_id_near_threshold(table):
    assert 15 < table.at("GM_ID", LENGTH_UM, 0.3, VDS_V, VSB_V) < 30


@pytest.mark.xfail(strict=True, reason="listed miss: the 5 GHz lower edge was guessed before the tables existed; "
                                      "at VGS 0.6 V (gm/ID 16.8, moderate inversion) the slice gives 4.01 GHz")
def test_transit_frequency(table):
    assert 5e9 < table.at("FT", LENGTH_UM, 0.6, VDS_V, VSB_V) < 40e9


def test_noise_factor(table):
    assert 0.5 < table.at("GAMMA", LENGTH_UM, 0.6, VDS_V, VSB_V) < 2


def test_gm_id_round_trip(table):
    vgs = table.vgs(LENGTH_UM, VDS_V, VSB_V, gm_id=15.0)
    assert 0.2 < vgs < 0.9
    assert table.at("GM_ID", LENGTH_UM, vgs, VDS_V, VSB_V) == pytest.approx(15.0, rel=1e-6)
    assert table.at_gm_id("GM_ID", 15.0, LENGTH_UM, VDS_V, VSB_V) == pytest.approx(15.0, rel=1e-6)
    assert table.at_gm_id("ID", 15.0, LENGTH_UM, VDS_V, VSB_V) == table.at("ID", LENGTH_UM, vgs, VDS_V, VSB_V)


def test_current_density_round_trip(table):
    id_w = table.at_gm_id("ID_W", 15.0, LENGTH_UM, VDS_V, VSB_V)
    assert table.at_id_w("GM_ID", id_w, LENGTH_UM, VDS_V, VSB_V) == pytest.approx(15.0, rel=1e-6)
