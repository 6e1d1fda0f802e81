# ----------------------------------------------------------------------
# metboost/model.py
# Pump equation, skip duty, supply current and ripple
# ----------------------------------------------------------------------
"""Model of the regulated pump from its single-stage figures.

Two chains of n stages run in antiphase, so each carries half the output
current Io and VHV gets a packet every half period. With the per-stage
pump capacitance Cs of both chains together, the open-loop output is

    Vout = Vdd + sum_k (Vdd alpha_k - Vt_stage) - Vt_out
               - Io (sum_k R_k + Ron_out / D)
    R_k  = 1 / (f (Cs_k + Cb_k)) + Ron_stage / D
    alpha_k = Cs_k / (Cs_k + Cb_k)

where Ron / D is the resistance of both chains' transfer devices over the
transfer duty, the part of the transfer left unsettled. The stray Cb of a
node is charged and shared with the pump capacitor, so it lowers the
resistance as it lowers the gain. Measured on a stage, Ron / D can come
out below zero, because the gate equaliser returns the boost stack's
charge to the node each cycle. In skip mode the pump runs a share Io / I_open(Vreg) of the
clock cycles. Every cycle it runs costs the charge of the node strays, the
boost stacks, the phase nets and the drivers' own switching, while each
coulomb delivered costs 1 + sum_k alpha_k from the supply whatever the
duty. A phase driver supplies only alpha_k of each packet that its stage
passes on, because the node's stray gives up the rest and takes it back
from the stage below. The
comparator's current is weighted by the duty between its two states, and
the logic's own current, about 2 uA in the plan, is left out. The ripple
and window take the comparator's delay and hysteresis as measured at the
same corner, and refuse a pump that carries none.
"""

import json
from dataclasses import asdict, dataclass

import numpy as np

STAGES = 8
CLOCK_HZ = 20e6
TARGET_V = 7.5
SPEC_LOW_V = 7.2
LOAD_A = 20e-6
HEADROOM_LOAD_A = 31e-6
OUTPUT_CAP_F = 50e-12 + 0.2e-12
DIVIDER_GAIN = 25 / 4


class ModelError(ValueError):
    """Figures that cannot make a pump, such as a negative capacitance."""


# ------------------------------------------------------------ pump
@dataclass
class Pump:
    """Both chains together, stage by stage from the input."""

    vdd: float
    cs: np.ndarray                  # per stage, both chains, F
    cb: np.ndarray                  # stray at each pump node, both chains, F
    ron_stage: float = 0.0          # Ron / D of a stage, both chains, Ohm
    ron_out: float = 0.0            # Ron / D of the output stage, both chains
    vt_stage: float = 0.0           # residual drop of a boosted stage, V
    vt_out: float = 0.0             # drop of the output stage, V
    frequency: float = CLOCK_HZ
    q_cycle: float = 0.0            # strays, boost, phase nets and drivers, C
    i_static_vdd: float = 0.0       # discharge and other bias, A
    i_comparator_on: float = 0.0    # comparator asking for charge, A
    i_comparator_off: float = 0.0   # comparator at rest over the window, A
    i_static_vhv: float = 0.0       # divider and discharge, A
    delay: float = 0.0              # comparator delay on a falling tap, s
    hysteresis: float = 0.0         # comparator hysteresis at the tap, V
    c_out: float = OUTPUT_CAP_F
    noise_vhv: float = 0.0          # rms at VHV, V (estimate)

    def __post_init__(self):
        self.cs = np.atleast_1d(np.asarray(self.cs, dtype=float))
        self.cb = np.broadcast_to(np.asarray(self.cb, dtype=float),
                                  self.cs.shape).copy()
        if self.cs.ndim != 1 or self.cs.size == 0:
            raise ModelError("the pump needs at least one stage")
        if np.any(self.cs <= 0) or np.any(self.cb < 0):
            raise ModelError("a stage capacitance is not positive")
        if self.vdd <= 0 or self.frequency <= 0:
            raise ModelError("supply and clock must be positive")
        if np.any(self.stage_resistance() <= 0) or self.resistance() <= 0:
            raise ModelError("a stage resistance is not positive")
        for name in ("q_cycle", "i_static_vdd",
                     "i_comparator_on", "i_comparator_off",
                     "i_static_vhv", "delay", "hysteresis",
                     "noise_vhv"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} is negative")

    @property
    def stages(self):
        return self.cs.size

    # -------------------------------------------------------- pump equation
    def alpha(self):
        return self.cs / (self.cs + self.cb)

    def stage_resistance(self):
        return 1.0 / (self.frequency * (self.cs + self.cb)) + self.ron_stage

    def open_circuit_v(self):
        gain = self.vdd * self.alpha() - self.vt_stage
        return self.vdd + float(np.sum(gain)) - self.vt_out

    def resistance(self):
        return float(np.sum(self.stage_resistance())) + self.ron_out

    def open_loop_v(self, current):
        return self.open_circuit_v() - current * self.resistance()

    def drive_a(self, vout):
        """Output current at full rate with VHV held at vout."""
        return max(0.0, (self.open_circuit_v() - vout) / self.resistance())

    def headroom_v(self, current=HEADROOM_LOAD_A, floor=SPEC_LOW_V):
        return self.open_loop_v(current) - floor

    # -------------------------------------------------------- skip mode
    def output_current(self, load):
        return load + self.i_static_vhv

    def duty(self, load, vreg=TARGET_V):
        drive = self.drive_a(vreg)
        if drive <= 0:
            return 1.0
        return min(1.0, self.output_current(load) / drive)

    def charge_factor(self):
        """Supply charge for each coulomb delivered, n + 1 without strays."""
        return 1.0 + float(np.sum(self.alpha()))

    def supply_current(self, load, vreg=TARGET_V):
        """Mean supply current in regulation, bench bias excluded."""
        delivered = self.output_current(load)
        duty = self.duty(load, vreg)
        if duty >= 1.0:
            delivered = self.drive_a(vreg)
        pumped = self.charge_factor() * delivered
        switching = duty * self.frequency * self.q_cycle
        # want is high for about the share of cycles that the pump runs
        comparator = duty * self.i_comparator_on \
            + (1 - duty) * self.i_comparator_off
        return pumped + switching + comparator + self.i_static_vdd

    def efficiency_pct(self, load, vreg=TARGET_V):
        return 100.0 * vreg * load / (self.vdd * self.supply_current(load,
                                                                    vreg))

    # -------------------------------------------------------- ripple
    def band_v(self):
        """Hysteresis band referred to VHV."""
        if self.delay <= 0 or self.hysteresis <= 0:
            raise ModelError("the comparator's delay and hysteresis are "
                             "not measured")
        return self.hysteresis * DIVIDER_GAIN

    def packet_v(self, vreg=TARGET_V):
        """Step of VHV from one chain's transfer in a burst."""
        return self.drive_a(vreg) / (2 * self.frequency) / self.c_out

    def loop_delay(self):
        return self.delay + 0.5 / self.frequency

    def ripple_v(self, load, vreg=TARGET_V, noise=True):
        """Hysteresis band, one packet and the droop over the loop delay.

        With noise, six times the rms noise at VHV is added as its
        peak-to-peak estimate.
        """
        band = self.band_v()
        droop = self.output_current(load) / self.c_out * self.loop_delay()
        ripple = band + self.packet_v(vreg) + droop
        if noise:
            ripple += 6 * self.noise_vhv
        return ripple

    def window_v(self, load, vreg=TARGET_V):
        """Highest and lowest VHV, with three times the rms noise."""
        band = self.band_v()
        droop = self.output_current(load) / self.c_out * self.loop_delay()
        high = vreg + band / 2 + self.packet_v(vreg) + 3 * self.noise_vhv
        low = vreg - band / 2 - droop - 3 * self.noise_vhv
        return high, low


def save(pump, path):
    """The pump's parameters as JSON, for plots and sweeps."""
    data = asdict(pump)
    data["cs"] = [float(x) for x in pump.cs]
    data["cb"] = [float(x) for x in pump.cb]
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        return Pump(**data)
    except (OSError, ValueError, TypeError) as error:
        raise ModelError(f"cannot read a pump from {path}: {error}") \
            from error


def ideal_pump(vdd, cs, stages=STAGES, frequency=CLOCK_HZ):
    """A pump with no strays, no resistance and no threshold."""
    return Pump(vdd=vdd, cs=np.full(stages, cs), cb=np.zeros(stages),
                frequency=frequency)


def ideal_output_v(vdd, current, cs, stages=STAGES, frequency=CLOCK_HZ):
    """(n + 1) Vdd - n Io / (f Cs), the textbook Dickson output."""
    return (stages + 1) * vdd - stages * current / (frequency * cs)

