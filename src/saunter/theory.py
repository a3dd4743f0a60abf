"""Closed forms of the common-source TIA with resistive feedback and gm2.

Groeneveld, "Bandwidth extension and noise cancelling for TIAs": section 3.3 (output
resistance of the pre-design, transimpedance, input impedance, input pole and noise of the
common-source TIA), section 4.1.3 (the asymmetric resistance and the noise transfer
v(MID)/v(OUT)), section 4.2 (zin with gm2 and the gm2 that zeroes it) and section 4.2.1 (the
second-order w0 and Q). gm2 senses v(OUT) - v(MID) across Rf2 only and its current enters OUT
(Architecture, section 2). SI units throughout. tests/test_closed_forms.py checks each form
against ngspice on ideal elements; `saunter size tia` prints each beside ngspice on the block.
"""

import math


def rout_ohm(vdd_v, vds_v, id_a):
    """Load resistance that drops VDD - VDS at the drain current (section 3.3)."""
    if id_a <= 0:
        raise ValueError(f"drain current {id_a} A must be positive")
    return (vdd_v - vds_v) / id_a


def zt_ohm(gm, ro, rf1, rf2, gm2=0.0):
    """Low-frequency transimpedance |v(OUT)/i(IN)| = Ro (gm Rf + gm2 Rf2 - 1) / (1 + gm Ro)."""
    return ro * (gm * (rf1 + rf2) + gm2 * rf2 - 1.0) / (1.0 + gm * ro)


def zin_ohm(gm, ro, rf1, rf2, gm2=0.0):
    """Low-frequency input impedance (Ro + Rf1 + Rf2 - gm2 Rf2 Ro) / (gm Ro + 1)."""
    return (ro + rf1 + rf2 - gm2 * rf2 * ro) / (gm * ro + 1.0)


def gm2_zero_s(ro, rf1, rf2):
    """The gm2 at which zin is zero: (Ro + Rf1 + Rf2) / (Ro Rf2)."""
    return (ro + rf1 + rf2) / (ro * rf2)


# --- the asymmetric resistance of Rf1, Rf2 and gm2 (section 4.1.3) -------------------------

def r_in_to_out_ohm(rf1, rf2):
    """Resistance seen from IN with OUT grounded, (4.22): Rf1 + Rf2; gm2's current goes to ground."""
    return rf1 + rf2


def r_out_to_in_ohm(rf1, rf2, gm2, entering=True):
    """Resistance seen from OUT with IN grounded.

    entering=False is (4.24): gm2's current leaves OUT, (Rf1 + Rf2) / (Rf2 gm2 + 1).
    entering=True is the TIA's sense (current into OUT, a negative conductance):
    (Rf1 + Rf2) / (1 - Rf2 gm2), which has no finite value at gm2 = 1 / Rf2.
    """
    den = 1.0 - rf2 * gm2 if entering else rf2 * gm2 + 1.0
    if den == 0:
        raise ValueError(f"gm2 {gm2} S makes the resistance from OUT infinite")
    return (rf1 + rf2) / den


# --- poles -----------------------------------------------------------------------------------

def miller_cin_f(cpd, cgs, cgd, gain):
    """Input capacitance: the photodiode and M1's gate, two lumps; Cgd counts (1 + |A|) times,
    A the low-frequency voltage gain from IN to OUT."""
    return cpd + cgs + cgd * (1.0 + abs(gain))


def input_pole_hz(zin, cin):
    """The input pole 1 / (2 pi zin Cin), (3.7) and (4.4)."""
    return 1.0 / (2 * math.pi * zin * cin)


def second_order(gm, ro, rf, cin, cl, cf, gm2=0.0, rf2=0.0):
    """w0 (rad/s) and Q of the TIA as a second-order low-pass, (4.28) and (4.29).

    Cin at IN, Cl at OUT, Cf from IN to OUT. (4.29) has gm2 Rf for a gm2 sensing all of Rf; here
    gm2 senses Rf2 only, and with MID's own capacitance neglected v(OUT) - v(MID) is
    Rf2 / Rf of v(OUT) - v(IN), so gm2 Rf2 stands in for gm2 Rf. gm2 moves Q, not w0.
    """
    cc = cin * cl + cin * cf + cl * cf
    w0 = math.sqrt((gm * ro + 1.0) / (ro * rf * cc))
    den = ro * (gm * rf * cf - gm2 * rf2 * cin) + rf * (cf + cin) + ro * (cin + cl)
    q = math.sqrt(ro * rf * cc * (gm * ro + 1.0)) / den
    return w0, q


def two_pole_bw_hz(w0, q):
    """-3 dB frequency of a two-pole low-pass with natural frequency w0 and quality Q (no zero)."""
    a = 1.0 - 1.0 / (2.0 * q * q)
    return w0 / (2 * math.pi) * math.sqrt(a + math.sqrt(a * a + 1.0))


def peaking_db(q):
    """Peak of a two-pole low-pass over its DC gain; 0 dB for Q <= 1/sqrt(2)."""
    if q <= 1.0 / math.sqrt(2.0):
        return 0.0
    return 20.0 * math.log10(q / math.sqrt(1.0 - 1.0 / (4.0 * q * q)))


def noise_transfer_hz(cin, rf1, rf2):
    """Zero and pole of v(MID)/v(OUT), (4.21): 1 / (2 pi Cin Rf1) and 1 / (2 pi Cin (Rf1 + Rf2)).
    gm2 drives OUT only, so it moves neither."""
    return 1.0 / (2 * math.pi * cin * rf1), 1.0 / (2 * math.pi * cin * (rf1 + rf2))


# --- input noise -------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def input_noise_density(rf, gm, sid, r_load, cin, f_hz, temp_c=27.0):
    """Input-referred noise current density (A^2/Hz) at f_hz, the integrand of input_noise_a_rms."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    at_out = sid + kt4 / r_load
    return kt4 / rf + at_out / gm ** 2 * (1 / rf ** 2 + (2 * math.pi * cin * f_hz) ** 2)


def input_noise_a_rms(rf, gm, sid, r_load, cin, bw_hz, temp_c=27.0):
    """Input-referred noise current integrated from 0 to bw_hz, (3.5) and (3.6) with Cin.

    Rf's 4kT/Rf is input-referred as it is. M1's drain noise sid (A^2/Hz, the model's figure) and
    the load's 4kT/R_load, both at OUT, are referred to M1's gate by 1/gm and to the input
    through the admittance at IN, 1/Rf + j w Cin: their density grows as f^2.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    at_out = sid + kt4 / r_load
    white = kt4 / rf * bw_hz
    shaped = at_out / gm ** 2 * (bw_hz / rf ** 2 + (2 * math.pi * cin) ** 2 * bw_hz ** 3 / 3.0)
    return math.sqrt(white + shaped)
