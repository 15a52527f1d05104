import numpy as np
import pytest

from rxfe import headroom
from rxfe.measure import MeasureError
from rxfe.raw import Plot

GM = "@m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8"
BLEED = "@m.xdut.xmix.xm5.msky130_fd_pr__pfet_01v8"


def operating(gm_vds, bleed_vds):
    plot = Plot("Operating Point", False)
    plot.vectors = {
        f"{GM}[vds]": np.array([gm_vds]), f"{GM}[vdsat]": np.array([0.2]),
        f"{BLEED}[vds]": np.array([bleed_vds]), f"{BLEED}[vdsat]": np.array([0.3]),
    }
    return plot


def transient(gm_dip, dip_time):
    time = np.linspace(0, 200e-9, 2001)
    gm_vds = np.full_like(time, 0.5)
    gm_vds[np.argmin(np.abs(time - dip_time))] = gm_dip
    plot = Plot("Transient Analysis", False)
    plot.vectors = {
        "time": time,
        f"v({GM}[vds])": gm_vds, f"v({GM}[vdsat])": np.full_like(time, 0.2),
        f"v({BLEED}[vds])": np.full_like(time, 1.0), f"v({BLEED}[vdsat])": np.full_like(time, 0.3),
    }
    return plot


def test_margin_is_vds_less_vdsat():
    margins = headroom.margins(operating(0.26, 1.2))
    assert margins["xdut.xmix.xm1"] == pytest.approx(0.06)
    assert margins["xdut.xmix.xm5"] == pytest.approx(0.9)


@pytest.mark.parametrize("gm_vds, bleed_vds, device, value", [
    (0.26, 1.2, "xdut.xmix.xm1", 0.06),
    (1.2, 0.36, "xdut.xmix.xm5", 0.06),
])
def test_smallest_device_in_both_orders(gm_vds, bleed_vds, device, value):
    found, margin = headroom.smallest(headroom.margins(operating(gm_vds, bleed_vds)))
    assert found == device
    assert margin == pytest.approx(value)


def test_transient_minimum_inside_the_window_only():
    inside = headroom.margins(transient(0.21, 150e-9), start=100e-9)
    assert inside["xdut.xmix.xm1"] == pytest.approx(0.01)
    before = headroom.margins(transient(0.21, 50e-9), start=100e-9)
    assert before["xdut.xmix.xm1"] == pytest.approx(0.3)


def test_triode_gives_a_negative_margin():
    margins = headroom.margins(operating(0.15, 1.2))
    assert margins["xdut.xmix.xm1"] == pytest.approx(-0.05)


def test_missing_vdsat_fails():
    plot = operating(0.5, 1.2)
    del plot.vectors[f"{BLEED}[vdsat]"]
    with pytest.raises(MeasureError):
        headroom.margins(plot)


def test_plot_without_devices_fails():
    plot = Plot("Operating Point", False)
    plot.vectors = {"v(vdd)": np.array([1.8])}
    with pytest.raises(MeasureError):
        headroom.margins(plot)


def test_window_after_the_record_fails():
    with pytest.raises(MeasureError):
        headroom.margins(transient(0.21, 150e-9), start=300e-9)


def test_finger_with_drain_and_source_exchanged():
    # an extracted finger reads Vds negative, with Vdsat in its conducting frame
    margins = headroom.margins(operating(-0.26, 1.2))
    assert margins["xdut.xmix.xm1"] == pytest.approx(0.06)
