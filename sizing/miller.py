# ----------------------------------------------------------------------------
# miller.py  two-stage Miller OTA compensation relations
# ----------------------------------------------------------------------------
"""Two-stage Miller relations after Kuo, Chen and Parng, "An Automatic
Synthesizer for CMOS Operational Amplifiers", section 4.

Capacitances are in farad, angular frequencies in rad/s, slew rates in V/s
and phase margins in degrees. Without a nulling resistor the RHP zero sits
at m * omega0, so the phase margin depends on Cc, m, CL and C1 only.
"""

import math


# ----------------------------------------------------------------------------
# Forward relations
# ----------------------------------------------------------------------------

def input_transconductance(omega0, cc):
    return omega0 * cc


def output_transconductance(m, omega0, cc):
    return m * omega0 * cc


def tail_current(slew, cc):
    return slew * cc


def output_current(slew, cc, load):
    """Least second-stage current that slews CL + Cc at the given rate."""
    return slew * (load + cc)


def second_pole(gm6, cc, load, c1):
    return gm6 * cc / (c1 * load + cc * (c1 + load))


def phase_margin(cc, m, load, c1):
    omega0 = 1.0
    gm6 = output_transconductance(m, omega0, cc)
    pole = second_pole(gm6, cc, load, c1)
    zero = gm6 / cc
    return 90.0 - math.degrees(math.atan(omega0 / pole) + math.atan(omega0 / zero))


# ----------------------------------------------------------------------------
# Nulling resistor
# ----------------------------------------------------------------------------

def nulled_phase_margin(cc, m, load, c1, nulling):
    """Margin with a nulling resistor Rz = nulling / gm6 in series with Cc.

    The zero 1 / (Cc (1/gm6 - Rz)) moves from m omega0 in the right half
    plane (nulling 0) to infinity (1) and into the left half plane above,
    and the pole 1 / (Rz C1) that the resistor brings takes some phase back.
    """
    omega0 = 1.0
    gm6 = output_transconductance(m, omega0, cc)
    pole = second_pole(gm6, cc, load, c1)
    zero = (1.0 - nulling) * cc / gm6
    lag = nulling * c1 / gm6
    return 90.0 - math.degrees(math.atan(omega0 / pole) + math.atan(omega0 * zero)
                               + math.atan(omega0 * lag))


# ----------------------------------------------------------------------------
# Inverse relation
# ----------------------------------------------------------------------------

def compensation(phase_margin_deg, m, load, c1):
    """Cc that gives the phase margin, from the forward relation above.

    With omega0 / p2 = a, the forward relation is the quadratic
    a m Cc^2 - (C1 + CL) Cc - C1 CL = 0, whose positive root is taken.
    At C1 = 0 it is exactly the paper's Eq. (1).
    """
    if not 0.0 < phase_margin_deg < 90.0:
        raise ValueError(f"phase margin {phase_margin_deg} deg outside (0, 90)")
    if m <= 0.0 or load <= 0.0 or c1 < 0.0:
        raise ValueError(f"need m > 0, CL > 0, C1 >= 0 (m={m}, CL={load}, C1={c1})")

    slope = math.tan(math.radians(phase_margin_deg))
    if m <= slope:
        raise ValueError(f"no Cc for m={m} at {phase_margin_deg} deg, m must exceed tan(phi)")

    ratio = (m - slope) / (m * slope + 1.0)
    width = c1 + load
    return (width + math.sqrt(width * width + 4.0 * ratio * m * c1 * load)) / (2.0 * ratio * m)
