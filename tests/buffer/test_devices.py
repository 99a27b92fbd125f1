# -----------------------------------------------------------------------------
# test_devices.py  Device figures from the reduced gm/ID table
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from microsizer.buffer.devices import LEAST_VGS, DeviceError, Shifted
from microsizer.kit import gmid

VDS = (0.5, 0.9, 1.3)


@pytest.fixture
def nfet(parts_kit):
    return parts_kit("nfet", 0.15)


@pytest.fixture
def pfet(parts_kit):
    return parts_kit("pfet", 2.0)


# -----------------------------------------------------------------------------
# Figures at a bias
# -----------------------------------------------------------------------------

def test_figures_scale_with_width(nfet):
    narrow = nfet.at(0.8, 0.9, 5.0)
    wide = nfet.at(0.8, 0.9, 15.0)
    for name in ("id", "gm", "gds", "cgg"):
        assert narrow[name] > 0
        assert wide[name] == pytest.approx(3 * narrow[name], rel=1e-12)


def test_figures_lie_between_grid_points(nfet):
    low, high = nfet.at(0.81, 0.9)["id"], nfet.at(0.84, 0.9)["id"]
    assert low < nfet.at(0.825, 0.9)["id"] < high


# -----------------------------------------------------------------------------
# Gate voltage for a current
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gate_voltage_on_the_grid_inverts_the_current(device, request):
    part = request.getfixturevalue(device)
    for vds in VDS:
        for vgs in part.vgs[part.vgs >= LEAST_VGS][:-1]:
            current = part.at(vgs, vds, 10.0)["id"]
            assert part.vgs_for(current, vds, 10.0) == pytest.approx(vgs, abs=1e-6)


# Between grid points at() is linear in current and vgs_for() linear in its
# logarithm, so the two part by up to 3.3 mV on this 30 mV grid (0.4 mV on the
# 10 mV grid of the build). The bound below still catches an inversion fault.
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gate_voltage_between_grid_points_nearly_inverts_the_current(device, request):
    part = request.getfixturevalue(device)
    for vds in VDS:
        for vgs in np.arange(0.305, 1.7, 0.0137):
            current = part.at(vgs, vds, 10.0)["id"]
            assert part.vgs_for(current, vds, 10.0) == pytest.approx(vgs, abs=4e-3)


@pytest.mark.xfail(reason="at() interpolates the current linearly and vgs_for() its "
                          "logarithm, so between the points of the 30 mV test grid the round "
                          "trip is off by up to 3.3 mV", strict=True)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gate_voltage_between_grid_points_inverts_the_current(device, request):
    part = request.getfixturevalue(device)
    for vds in VDS:
        for vgs in np.arange(0.305, 1.7, 0.0137):
            current = part.at(vgs, vds, 10.0)["id"]
            assert part.vgs_for(current, vds, 10.0) == pytest.approx(vgs, abs=1e-3)


def test_gate_voltage_scales_with_width(nfet):
    assert nfet.vgs_for(2e-4, 0.9, 10.0) == pytest.approx(nfet.vgs_for(1e-4, 0.9, 5.0))


# -----------------------------------------------------------------------------
# Diode
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("current", [1e-7, 1e-6, 5e-6])
def test_diode_carries_its_current_at_vds_equal_vgs(pfet, current):
    vgs = pfet.diode(current, 5.0)
    assert pfet.at(vgs, vgs, 5.0)["id"] == pytest.approx(current, rel=1e-6)


def test_diode_too_large_current_fails(pfet):
    top = min(pfet.vgs[-1], pfet.vds[-1])
    largest = pfet.at(top, top, 5.0)["id"]
    assert pfet.diode(0.99 * largest, 5.0) < top
    with pytest.raises(DeviceError, match="cannot carry"):
        pfet.diode(1.01 * largest, 5.0)


def test_diode_too_small_current_fails(nfet):
    least = nfet.at(LEAST_VGS, LEAST_VGS, 5.0)["id"]
    assert nfet.diode(1.01 * least, 5.0) >= LEAST_VGS
    with pytest.raises(DeviceError, match="carries more than"):
        nfet.diode(0.99 * least, 5.0)


# -----------------------------------------------------------------------------
# Out of range
# -----------------------------------------------------------------------------

def test_gate_voltage_outside_the_table_fails(nfet):
    with pytest.raises(DeviceError, match="VGS 1.85 V is outside 0 to 1.8 V"):
        nfet.at(1.85, 0.9)
    with pytest.raises(DeviceError, match="VGS -0.05 V is outside"):
        nfet.at(-0.05, 0.9)


def test_drain_voltage_outside_the_table_fails(nfet):
    with pytest.raises(DeviceError, match="VDS 1.75 V is outside 0.1 to 1.3 V"):
        nfet.at(0.9, 1.75)
    with pytest.raises(DeviceError, match="VDS 0.05 V is outside"):
        nfet.vgs_for(1e-4, 0.05)


def test_current_outside_the_table_fails(nfet):
    top = nfet.at(1.8, 0.9, 5.0)["id"]
    bottom = nfet.at(nfet.vgs[nfet.vgs >= LEAST_VGS][0], 0.9, 5.0)["id"]
    assert nfet.vgs_for(0.99 * top, 0.9, 5.0) < 1.8
    with pytest.raises(DeviceError, match="lies outside"):
        nfet.vgs_for(1.01 * top, 0.9, 5.0)
    with pytest.raises(DeviceError, match="lies outside"):
        nfet.vgs_for(0.99 * bottom, 0.9, 5.0)
    with pytest.raises(DeviceError, match="lies outside"):
        nfet.vgs_for(0.0, 0.9, 5.0)


def test_unknown_length_fails(parts_kit):
    with pytest.raises(gmid.GmidError, match="no nfet of L=0.35 um"):
        parts_kit("nfet", 0.35)


# -----------------------------------------------------------------------------
# Body bias, threshold offsets and saturation
# -----------------------------------------------------------------------------

@pytest.fixture
def reference_nfet(parts_kit):
    return parts_kit("nfet", 1.0)


def test_body_bias_planes_are_read(reference_nfet):
    assert list(reference_nfet.vsb) == [0.0, 0.4]


def test_body_bias_between_planes_is_geometric(reference_nfet):
    # On a VGS point of the grid, so that only the body bias is interpolated
    low = reference_nfet.at(0.72, 0.9, 20.0, vsb=0.0)["id"]
    high = reference_nfet.at(0.72, 0.9, 20.0, vsb=0.4)["id"]
    assert high < low
    middle = reference_nfet.at(0.72, 0.9, 20.0, vsb=0.2)["id"]
    assert middle == pytest.approx((low * high) ** 0.5, rel=1e-9)
    assert reference_nfet.current(0.72, 0.9, 20.0, vsb=0.1) == pytest.approx(
        low ** 0.75 * high ** 0.25, rel=1e-9)


def test_body_bias_outside_the_planes_fails(reference_nfet):
    with pytest.raises(DeviceError, match="VSB 0.45 V is outside 0 to 0.4 V"):
        reference_nfet.at(0.7, 0.9, 20.0, vsb=0.45)
    with pytest.raises(DeviceError, match="VSB -0.01 V is outside"):
        reference_nfet.current(0.7, 0.9, 20.0, vsb=-0.01)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_shifted_device_carries_the_offset_gate_voltage(nfet, offset):
    shifted = Shifted(nfet, offset)
    assert shifted.at(0.8, 0.9, 5.0) == nfet.at(0.8 - offset, 0.9, 5.0)
    assert shifted.current(0.8, 0.9, 5.0) == nfet.current(0.8 - offset, 0.9, 5.0)
    assert shifted.vgs_for(1e-4, 0.9, 5.0) == pytest.approx(nfet.vgs_for(1e-4, 0.9, 5.0)
                                                            + offset, abs=1e-12)
    assert shifted.diode(1e-4, 5.0) == pytest.approx(nfet.diode(1e-4, 5.0) + offset, abs=1e-4)


def test_shifted_diode_reaches_the_top_of_the_table(pfet):
    top = min(pfet.vgs[-1], pfet.vds[-1])
    largest = pfet.at(top, top, 5.0)["id"]
    assert Shifted(pfet, -1e-3).diode(0.99 * largest, 5.0) < top


def test_saturation_voltage_is_twice_the_current_over_gm(nfet):
    values = nfet.at(0.8, 0.9, 5.0)
    assert nfet.saturation(0.8, 0.9, 5.0) == pytest.approx(2 * values["id"] / values["gm"],
                                                           rel=1e-12)


def test_saturation_voltage_falls_toward_weak_inversion(nfet):
    assert nfet.saturation(0.5, 0.9) < nfet.saturation(0.8, 0.9) < nfet.saturation(1.2, 0.9)


def test_saturation_voltage_of_a_device_without_gm_fails(pfet):
    assert pfet.at(0.0, 0.1)["gm"] == 0.0
    with pytest.raises(DeviceError, match="gm is 0 S at VGS 0 V"):
        pfet.saturation(0.0, 0.1)
