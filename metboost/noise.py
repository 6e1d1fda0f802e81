# ----------------------------------------------------------------------
# metboost/noise.py
# Divider and comparator noise referred to VHV
# ----------------------------------------------------------------------
"""Noise of the regulation front end, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise that moves the comparator's decisions is taken
from a small-signal run at the regulation level (benches/model/noise.sp).
Every figure is rms at VHV, in uV, and is an estimate.
"""

import math
import re
import sys
from pathlib import Path

from metboost import spice
from metboost.measure import MeasureError, finite, print_figures

BODY = Path(__file__).resolve().parent.parent / "benches" / "model" / "noise.sp"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Printed by the deck's .control section
OPERATING = ["op_fb_v", "op_gdiv_v", "op_want_v", "op_dec_v", "op_pa_pb_mv",
             "op_idiv_ua", "op_string_mohm"]
GAINS = ["front_gain", "front_band_hz", "tap_gain", "tap_density_nv"]

# Device groups, by the instance path in ngspice's noise vectors
DIVIDER = ("xdiv.", "xdis.", "rnhi", "rnmid", "rnlo")
REFERENCE = ("rref",)

_CONTRIBUTION = re.compile(r"^\s*(onoise_total[^\s=]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------ arithmetic

def thermal_density(resistance, temp_c):
    """Thermal noise density of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance)


def band_rms(density, band_hz):
    """rms of a flat density over a band."""
    return density * math.sqrt(band_hz)


def rss(values):
    """Root of the sum of squares."""
    return math.sqrt(sum(value * value for value in values))


def refer(noise, gain):
    """Noise at a node referred to VHV, given the gain from VHV to it."""
    if not gain > 0:
        raise MeasureError(f"a gain of {gain} cannot refer noise to VHV")
    return noise / gain


# ------------------------------------------------------------ log reading

def contributions(text, marker):
    """Integrated output noise of one run, each generator by its name.

    The deck echoes `noise run MARKER` just before printing the run's
    integrated plot, so the run ends at the next marker or at the end.
    """
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if line.strip() == f"noise run {marker}":
            start = index + 1
            break
    if start is None:
        raise MeasureError(f"the log has no noise run {marker}")
    found = {}
    for line in lines[start:]:
        if line.strip().startswith("noise run "):
            break
        match = _CONTRIBUTION.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"unparsed noise line: {line.strip()}") \
                from error
        found[match.group(1)] = finite(value, match.group(1))
    if "onoise_total" not in found:
        raise MeasureError(f"noise run {marker} prints no onoise_total")
    return found


def device_totals(found):
    """One entry a device, without the total or the device's generators.

    ngspice prints a device's own total and then each of its generators
    under the device's name followed by '.' or '_' and a suffix.
    """
    names = [name for name in found if name != "onoise_total"]
    devices = {}
    for name in names:
        parent = any(other != name and name.startswith(other)
                     and name[len(other)] in "._" for other in names)
        if not parent:
            devices[name] = found[name]
    if not devices:
        raise MeasureError("the noise run lists no devices")
    return devices


def group(name):
    """divider, reference or comparator, for one device's noise vector."""
    path = name[len("onoise_total"):].lstrip("._")
    # m.xcmp.xm1.msky130... for a MOS, r.xdiv.xrlo.x0.rend1 for a kit
    # resistor's head, rnlo for a resistor of the deck
    if path.startswith(("m.", "r.")):
        path = path[2:]
    if path.startswith(DIVIDER):
        return "divider"
    if path.startswith(REFERENCE):
        return "reference"
    return "comparator"


def grouped(found):
    """rms output noise of each group, V."""
    sums = {"divider": [], "comparator": [], "reference": []}
    for name, value in device_totals(found).items():
        sums[group(name)].append(value)
    total = found["onoise_total"]
    parts = rss(value for values in sums.values() for value in values)
    if not math.isclose(parts, total, rel_tol=1e-3):
        raise MeasureError(
            f"the devices give {parts:.4g} V against a total of {total:.4g} V")
    return {key: rss(values) for key, values in sums.items()}


# ------------------------------------------------------------ figures

class UnrailedError(MeasureError):
    """An operating point with the comparator's output stage balanced."""


def _check_state(levels, corner):
    """The running state with the pump idle, or the figures mean nothing."""
    if not 1.1 < levels["op_fb_v"] < 1.3:
        raise MeasureError(f"the tap is at {levels['op_fb_v']} V, so the "
                           "divider switch is not on")
    if not levels["op_gdiv_v"] < 7.5 - 1.5:
        raise MeasureError(f"gdiv is at {levels['op_gdiv_v']} V, so the "
                           "discharge latch is in its stopped state")
    low = corner.vdd / 10
    high = corner.vdd - low
    railed_low = levels["op_want_v"] < low and levels["op_dec_v"] < low
    railed_high = levels["op_want_v"] > high and levels["op_dec_v"] > high
    if not (railed_low or railed_high):
        raise UnrailedError("the comparator is not railed "
                           f"(want {levels['op_want_v']} V, dec "
                           f"{levels['op_dec_v']} V)")


def figures_from_log(text, corner):
    """The figures of one noise run from its log."""
    levels = spice.values(text, OPERATING)
    gains = spice.values(text, GAINS)
    for name, value in {**levels, **gains}.items():
        finite(value, name)
    _check_state(levels, corner)

    # The kit's poly bodies are silent, so the tap must show the thermal
    # noise of the string's two sides in parallel, or the estimate is low.
    tap_gain = gains["tap_gain"]
    string = levels["op_string_mohm"] * 1e6
    expected = thermal_density(string * tap_gain * (1 - tap_gain), corner.temp)
    ratio = gains["tap_density_nv"] * 1e-9 / expected
    if not 0.9 < ratio < 1.1:
        raise MeasureError(f"the tap density is {ratio:.3f} of 4kTR, so the "
                           "string's thermal noise is missing")

    front = grouped(contributions(text, "front"))
    tap = grouped(contributions(text, "tap"))
    front_gain = gains["front_gain"]
    out = {
        "noise_divider_vhv_uv": refer(tap["divider"], tap_gain) * 1e6,
        "noise_comparator_vhv_uv": refer(front["comparator"], front_gain) * 1e6,
        "noise_reference_vhv_uv": refer(front["reference"], front_gain) * 1e6,
        "noise_divider_front_vhv_uv": refer(front["divider"], front_gain) * 1e6,
        "noise_band_mhz": gains["front_band_hz"] / 1e6,
        "noise_tap_thermal_ratio": ratio,
        "front_gain": front_gain,
        "tap_gain": tap_gain,
    }
    out["noise_total_vhv_uv"] = rss([out["noise_divider_vhv_uv"],
                                     out["noise_comparator_vhv_uv"],
                                     out["noise_reference_vhv_uv"]])
    for name, value in out.items():
        finite(value, name)
    return out


# VHV of the noise runs: the regulation level first, then 20 mV either
# side (3.2 mV at the tap), where the comparator has one railed state.
LEVELS_V = (7.5, 7.52, 7.48)


def figures(corner):
    """Run the noise deck at a corner and return its figures.

    A level whose operating point leaves the comparator unrailed is
    passed over for the next one, and the level used is printed.
    """
    refused = []
    for level in LEVELS_V:
        text = spice.run(corner, "noise", BODY.read_text(),
                         {"vhv_level": level}, minutes=5)
        try:
            result = figures_from_log(text, corner)
        except UnrailedError as error:
            refused.append(f"{level} V: {error}")
            continue
        result["noise_level_v"] = level
        return result
    raise MeasureError("no noise level gave a railed comparator: "
                       + "; ".join(refused))


def main():
    try:
        print_figures(figures(spice.Corner()))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
