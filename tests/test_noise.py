# ----------------------------------------------------------------------
# tests/test_noise.py
# Noise arithmetic and log reading on synthetic logs
# ----------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from metboost import noise
from metboost.measure import MeasureError

CORNER = SimpleNamespace(name="tt", vdd=1.8, temp=27.0)

# String of 7.5 MOhm tapped at 0.16, so the tap sees 1.008 MOhm, whose
# thermal density at 27 C is 129.26 nV/sqrt(Hz)
OPERATING = """\
op_fb_v = 1.2
op_gdiv_v = 5.28
op_want_v = 8.5E-07
op_dec_v = 0.016
op_pa_pb_mv = -38.6
op_idiv_ua = 1.0
op_string_mohm = 7.5
front_gain = 10
front_band_hz = 2.5E+07
front_density_nv = 200
tap_gain = 0.16
tap_density_nv = 129.26
"""

# Divider 3 and 4 mV, comparator 12 and 9 mV, reference 2 mV at the
# front end output. The generator lines of each device must not count.
FRONT = """\
noise run front
inoise_total = 9.9
onoise_total = 1.593738e-02
onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8 = 1.2e-02
onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8.1overf = 5e-03
onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8.id = 1.1e-02
onoise_total.m.xcmp.xm2.msky130_fd_pr__nfet_01v8 = 9e-03
onoise_total.m.xcmp.xm2.msky130_fd_pr__nfet_01v8.id = 9e-03
onoise_total.m.xdiv.xms.msky130_fd_pr__pfet_g5v0d10v5 = 4e-03
onoise_total.m.xdiv.xms.msky130_fd_pr__pfet_g5v0d10v5.rd = 1e-04
onoise_total_r.xdiv.xrlo.x0.rend1 = 0
onoise_total_r.xdiv.xrlo.x0.rend1_thermal = 0
onoise_total_rnlo = 3e-03
onoise_total_rnlo_thermal = 3e-03
onoise_total_rref = 2e-03
onoise_total_rref_1overf = 0
"""

# Divider 48 and 64 uV at the tap, and 60 uV from the comparator
TAP = """\
noise run tap
onoise_total = 1e-04
onoise_total_rnlo = 4.8e-05
onoise_total.m.xdiv.xms.msky130_fd_pr__pfet_g5v0d10v5 = 6.4e-05
onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8 = 6e-05
"""

LOG = OPERATING + FRONT + TAP


# ------------------------------------------------------------ arithmetic

def test_thermal_density_of_one_megohm():
    # sqrt(4 x 1.380649e-23 x 300.15 K x 1 MOhm)
    assert noise.thermal_density(1e6, 27) == pytest.approx(1.28748e-7,
                                                           rel=1e-5)
    assert noise.thermal_density(1e6, -40) == pytest.approx(
        1.28748e-7 * math.sqrt(233.15 / 300.15), rel=1e-5)


def test_referral_through_the_divider_gain():
    assert noise.refer(100e-6, 0.16) == pytest.approx(625e-6)
    with pytest.raises(MeasureError):
        noise.refer(100e-6, 0)


def test_rms_of_a_flat_density():
    assert noise.band_rms(10e-9, 1e6) == pytest.approx(10e-6)
    assert noise.rss([3, 4]) == pytest.approx(5)


# ------------------------------------------------------------ log reading

def test_device_totals_leave_out_generators():
    devices = noise.device_totals(noise.contributions(LOG, "front"))
    assert sorted(devices) == sorted([
        "onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8",
        "onoise_total.m.xcmp.xm2.msky130_fd_pr__nfet_01v8",
        "onoise_total.m.xdiv.xms.msky130_fd_pr__pfet_g5v0d10v5",
        "onoise_total_r.xdiv.xrlo.x0.rend1",
        "onoise_total_rnlo",
        "onoise_total_rref"])


def test_groups():
    assert noise.group("onoise_total.m.xdis.xmc5.msky130_fd_pr__pfet"
                       "_g5v0d10v5") == "divider"
    assert noise.group("onoise_total_r.xdiv.xrhi.x0.rend2") == "divider"
    assert noise.group("onoise_total_rnmid") == "divider"
    assert noise.group("onoise_total_rref") == "reference"
    assert noise.group("onoise_total_rnra") == "comparator"
    assert noise.group("onoise_total_rbias") == "comparator"
    assert noise.group("onoise_total.m.xcmp.xm1.msky130_fd_pr__nfet"
                       "_01v8") == "comparator"


def test_runs_are_read_apart():
    assert noise.contributions(LOG, "tap")["onoise_total"] == 1e-4
    assert noise.contributions(LOG, "front")["onoise_total"] == \
        pytest.approx(1.593738e-2)


def test_figures_from_a_known_log():
    out = noise.figures_from_log(LOG, CORNER)
    assert out["noise_divider_vhv_uv"] == pytest.approx(500)
    assert out["noise_divider_front_vhv_uv"] == pytest.approx(500)
    assert out["noise_comparator_vhv_uv"] == pytest.approx(1500)
    assert out["noise_reference_vhv_uv"] == pytest.approx(200)
    assert out["noise_total_vhv_uv"] == pytest.approx(math.sqrt(2540000))
    assert out["noise_band_mhz"] == pytest.approx(25)
    assert out["noise_tap_thermal_ratio"] == pytest.approx(1, abs=1e-3)


# ------------------------------------------------------------ failures

def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="front_gain"):
        noise.figures_from_log(LOG.replace("front_gain = 10\n", ""), CORNER)


def test_value_that_is_no_number_fails():
    with pytest.raises(MeasureError):
        noise.figures_from_log(LOG.replace("front_gain = 10",
                                           "front_gain = nan"), CORNER)
    with pytest.raises(MeasureError):
        noise.figures_from_log(LOG.replace("tap_gain = 0.16",
                                           "tap_gain = 0.1.6"), CORNER)


def test_garbled_contribution_fails():
    with pytest.raises(MeasureError):
        noise.figures_from_log(
            LOG.replace("onoise_total_rref = 2e-03", "onoise_total_rref = nan"),
            CORNER)
    with pytest.raises(MeasureError):
        noise.figures_from_log(
            LOG.replace("onoise_total_rref = 2e-03", "onoise_total_rref = x"),
            CORNER)


def test_missing_run_fails():
    with pytest.raises(MeasureError, match="noise run tap"):
        noise.figures_from_log(OPERATING + FRONT, CORNER)


def test_devices_that_miss_the_total_fail():
    with pytest.raises(MeasureError, match="total"):
        noise.figures_from_log(
            LOG.replace("onoise_total_rref = 2e-03", "onoise_total_rref = 0"),
            CORNER)


def test_silent_string_fails():
    # heads only, as the kit gives without the added body noise
    with pytest.raises(MeasureError, match="4kTR"):
        noise.figures_from_log(
            LOG.replace("tap_density_nv = 129.26", "tap_density_nv = 2.0"),
            CORNER)


def test_stopped_state_fails():
    with pytest.raises(MeasureError, match="latch"):
        noise.figures_from_log(LOG.replace("op_gdiv_v = 5.28",
                                           "op_gdiv_v = 7.5"), CORNER)
    with pytest.raises(MeasureError, match="want"):
        noise.figures_from_log(LOG.replace("op_want_v = 8.5E-07",
                                           "op_want_v = 1.8"), CORNER)


def test_either_railed_state_serves():
    high = LOG.replace("op_want_v = 8.5E-07", "op_want_v = 1.8").replace(
        "op_dec_v = 0.016", "op_dec_v = 1.79")
    assert noise.figures_from_log(high, CORNER)["noise_total_vhv_uv"] == \
        pytest.approx(noise.figures_from_log(LOG, CORNER)[
            "noise_total_vhv_uv"])


def test_a_balanced_output_stage_is_refused_for_another_level():
    balanced = LOG.replace("op_want_v = 8.5E-07", "op_want_v = 1.8").replace(
        "op_dec_v = 0.016", "op_dec_v = 0.77")
    with pytest.raises(noise.UnrailedError):
        noise.figures_from_log(balanced, CORNER)
