"""Closed forms of the common-source TIA with resistive feedback and gm2.

Groeneveld, "Bandwidth extension and noise cancelling for TIAs": section 3.3 (output
resistance of the pre-design, transimpedance and input impedance of the common-source TIA),
section 4.2 (zin with gm2 and the gm2 that zeroes it). gm2 senses v(OUT) - v(MID) across Rf2
only and its current enters OUT (Architecture, section 2). SI units throughout.
"""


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
