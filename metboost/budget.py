# ----------------------------------------------------------------------
# metboost/budget.py
# Error and loss budgets of the regulated pump
# ----------------------------------------------------------------------
"""python3 -m metboost.budget prints the tables of the error budget.

The window terms are referred to VHV through the divider gain. Random
terms add as the root of the sum of squares. The loss budget uses the
pump equation

    Vout = Vdd + n [Vdd Cs/(Cs+Cb) - Io Ron/D - Io/(f Cs)] - Vt

and the input current (n+1) Io + n f Cb Vdd, plus the boost and driver
charge, scaled by the skip-mode duty.
"""

import math
from dataclasses import dataclass

# ------------------------------------------------------------ regulation window
TARGET_V = 7.5
WINDOW_V = 0.300
GAIN = 25 / 4

UNIT_W_UM = 0.35
UNIT_L_UM = 40.7
UNITS_BELOW_TAP = 4
UNITS_ABOVE_TAP = 21
RES_MISMATCH_PCT_UM = 4.64          # sigma of one unit, % x um / sqrt(area)
SUBSTRATE_SHIFT_V = -0.010          # divider voltage coefficient at VHV
COMPARATOR_OFFSET_3SIGMA_V = 0.005  # at the comparator input
HYSTERESIS_V = 0.0025
RIPPLE_HIGH_V = 0.082               # beyond the band, from the ripple budget
RIPPLE_LOW_V = 0.030


def divider_ratio_sigma():
    """Relative sigma of the tap ratio from unit mismatch."""
    unit = RES_MISMATCH_PCT_UM / 100 / math.sqrt(UNIT_W_UM * UNIT_L_UM)
    below = unit / math.sqrt(UNITS_BELOW_TAP)
    above = unit / math.sqrt(UNITS_ABOVE_TAP)
    share_above = UNITS_ABOVE_TAP / (UNITS_BELOW_TAP + UNITS_ABOVE_TAP)
    return share_above * math.hypot(below, above)


def window_terms():
    ratio = 3 * divider_ratio_sigma() * TARGET_V
    offset = COMPARATOR_OFFSET_3SIGMA_V * GAIN
    random = math.hypot(ratio, offset)
    half_band = HYSTERESIS_V / 2 * GAIN
    high = random + half_band + RIPPLE_HIGH_V + SUBSTRATE_SHIFT_V
    low = random + half_band + RIPPLE_LOW_V - SUBSTRATE_SHIFT_V
    return {"divider ratio, 3 sigma": ratio,
            "comparator offset, 3 sigma": offset,
            "random terms, root sum of squares": random,
            "hysteresis, half band": half_band,
            "ripple beyond the band, high": RIPPLE_HIGH_V,
            "ripple beyond the band, low": RIPPLE_LOW_V,
            "substrate coefficient": SUBSTRATE_SHIFT_V,
            "high side total": high,
            "low side total": low}


# ------------------------------------------------------------ loss budget
STAGES = 8
CLOCK_HZ = 20e6
DUTY = 0.35


@dataclass
class Corner:
    name: str
    vdd: float
    cs: float          # pump capacitance of one stage position, both chains
    cb: float          # stray at one pump node, both chains
    ron: float         # transfer device on-resistance, both chains in parallel
    vt: float          # output stage drop


CORNERS = [
    Corner("ss_cold", 1.62, 3.1e-12, 0.24e-12, 900.0, 0.35),
    Corner("tt", 1.80, 3.5e-12, 0.27e-12, 650.0, 0.30),
    Corner("ff_hot", 1.98, 3.9e-12, 0.30e-12, 500.0, 0.25),
]


def stage_terms(c, io):
    return (c.vdd * c.cs / (c.cs + c.cb), io * c.ron / DUTY,
            io / (CLOCK_HZ * c.cs))


def open_loop_vout(c, io):
    gain, resistive, charge = stage_terms(c, io)
    return c.vdd + STAGES * (gain - resistive - charge) - c.vt


def current_at(c, vout):
    """Load current at which the open-loop output falls to vout."""
    per_amp = STAGES * (c.ron / DUTY + 1 / (CLOCK_HZ * c.cs))
    return (open_loop_vout(c, 0.0) - vout) / per_amp


def skip_duty(c, io, vout):
    """Share of clock cycles the pump must run to deliver io at vout."""
    return io / current_at(c, vout)


def input_current(c, io, vout, extra_per_cycle_a):
    """Supply current in regulation; extra_per_cycle_a is the boost and
    driver charge at full clock rate, expressed as a current."""
    duty = skip_duty(c, io, vout)
    stray = STAGES * CLOCK_HZ * c.cb * c.vdd
    return (STAGES + 1) * io + duty * (stray + extra_per_cycle_a)


def main():
    print("Regulation window, referred to VHV (mV)")
    for name, value in window_terms().items():
        print(f"  {name:38s} {value * 1e3:7.1f}")
    print(f"  {'limit, each side':38s} {WINDOW_V * 1e3:7.1f}")
    print()
    print("Headroom at 31 uA and current at 7.2 V")
    print(f"  {'corner':8s} {'Vdd a':>7s} {'IoRon/D':>8s} {'Io/fCs':>7s}"
          f" {'Vout':>6s} {'I(7.2V)':>8s}")
    for c in CORNERS:
        gain, resistive, charge = stage_terms(c, 31e-6)
        print(f"  {c.name:8s} {gain:7.3f} {resistive:8.3f} {charge:7.3f}"
              f" {open_loop_vout(c, 31e-6):6.2f}"
              f" {current_at(c, 7.2) * 1e6:6.1f} uA")
    print()
    print("Supply current at 20 uA (21 uA with the divider), 7.5 V")
    for c in CORNERS:
        io = 21e-6
        duty = skip_duty(c, io, TARGET_V)
        idd = input_current(c, io, TARGET_V, 90e-6) + 11e-6
        eff = TARGET_V * 20e-6 / (c.vdd * idd) * 100
        print(f"  {c.name:8s} duty {duty:4.2f}  idd {idd * 1e6:5.0f} uA"
              f"  efficiency {eff:4.1f} %")


if __name__ == "__main__":
    main()
