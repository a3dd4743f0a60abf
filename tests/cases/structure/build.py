# ---------------------------------------------------------------------------
# build.py: small layouts for the structure check's tests
# ---------------------------------------------------------------------------
#
#   klayout -zz -r tests/cases/structure/build.py -rd variant=good -rd out=DIR/good.gds [-rd kit=sky130]
#
# Bare diffusion, poly, p+ implant and marks in the kit's layers. SG13G2 (small.json): m1 of four
# 2 um fingers and the gm2 pair as A B B A units of two 3 um fingers, each array between dummy
# islands, inside a p+ ring; gate pitch 510 nm, Activ 300 nm beyond the end gates. SKY130
# (small_sky130.json): the same pair with m1 in two halves of two fingers about it, centred on
# the pair's line; gate pitch 480 nm, diffusion 365 nm beyond the end gates.

import pya

KIT = globals().get("kit") or "sg13g2"
if KIT == "sky130":
    ACTIV, GATPOLY, PSD, TEXT, TAP = (65, 20), (66, 20), (94, 20), (83, 44), (65, 44)
    L, PITCH, EDGE = 150, 480, 365
else:
    ACTIV, GATPOLY, PSD, TEXT, TAP = (1, 0), (5, 0), (14, 0), (63, 0), (1, 0)
    L, PITCH, EDGE = 130, 510, 300

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(f"tia_{KIT}")


def box(ld, x0, y0, x1, y1):
    top.shapes(layout.layer(*ld)).insert(pya.Box(x0, y0, x1, y1))


def island(name, x0, n, w, moved=None, y0=0):
    """A diffusion island with n gates from x0, its mark at the island's centre; returns its right edge."""
    x1 = x0 + 2 * EDGE + (n - 1) * PITCH + L
    box(ACTIV, x0, y0, x1, y0 + w)
    for k in range(n):
        g = x0 + EDGE + k * PITCH + (moved or {}).get(k, 0)
        box(GATPOLY, g, y0 - 180, g + L, y0 + w + 180)
    if name:
        top.shapes(layout.layer(*TEXT)).insert(pya.Text(name, pya.Trans((x0 + x1) // 2, y0 + w // 2)))
    return x1


def ring(x0, y0, x1, y1, cut=False):
    """A 1 um p+ ring outside the box; cut leaves a 300 nm gap in its right side."""
    sides = [(x0 - 1000, y0 - 1000, x1 + 1000, y0), (x0 - 1000, y1, x1 + 1000, y1 + 1000),
             (x0 - 1000, y0, x0, y1)]
    if cut:
        sides += [(x1, y0, x1 + 1000, 1000), (x1, 1300, x1 + 1000, y1)]
    else:
        sides.append((x1, y0, x1 + 1000, y1))
    for s in sides:
        box(TAP, *s)
        box(PSD, s[0] - 100, s[1] - 100, s[2] + 100, s[3] + 100)
    top.shapes(layout.layer(*TEXT)).insert(pya.Text("guard_ring", pya.Trans((x0 + x1) // 2, y0 - 500)))


def build(variant):
    # a dummy island's gate centre lies 330 + 730 = 1060 nm from the array's end gate
    gap = {"dummy_past": 375, "dummy_inside": 365}.get(variant, 330)
    skew = {"m1_skew_past": {1: 60}, "m1_skew_inside": {1: 20}}.get(variant)
    x = island("m1_dummy_l", 0, 1, 2000)
    x = island("m1", x + gap, 4, 2000, skew)
    x = island("m1_dummy_r", x + 330, 1, 2000)
    x = island("m2_dummy_l", x + 600, 1, 3000)
    x = island("m2a_0", x + 330, 2, 3000)
    x = island("m2b_1", x + 250, 2, 3000)
    x = island("m2b_2", x + 250, 2, 3000)
    # the last A unit moves right by 30 nm (A's centroid by 15 nm) or 10 nm (5 nm)
    shift = {"pair_past": 30, "pair_inside": 10}.get(variant, 0)
    x = island("m2a_3", x + 250 + shift, 2, 3000)
    if variant != "no_dummy":
        island(None if variant == "unmarked_dummy" else "m2_dummy_r", x + 330 - shift, 1, 3000)
    # the ring, 1 um wide and 1.5 um clear of the islands
    ring(-1500, -1500, x + 330 + 730 + 1500, 4500, variant == "cut_ring")


def build_sky130(variant):
    # the dummy's gate centre lies 2 x 365 + 150 + 500 = 1380 nm from the array's end gate
    gap = {"dummy_past": 525, "dummy_inside": 515}.get(variant, 500)
    # m1 2 um high on the pair's 3 um line (1500 nm); m1_high_past lifts it by 15 nm
    m1_y = {"m1_high_past": 515}.get(variant, 500)
    # a unit moved by 2 d moves its device's centroid by d
    shift = {"m1_past": 30, "m1_inside": 10}.get(variant, 0)
    a_shift = {"a_past_b_inside": 30, "b_past_a_inside": 10}.get(variant, 0)
    b_shift = {"a_past_b_inside": 10, "b_past_a_inside": 30}.get(variant, 0)
    x = island("m1_dummy_l", 0, 1, 2000, y0=m1_y)
    x = island("m1_0", x + gap, 2, 2000, y0=m1_y)
    x = island("m2_dummy_l", x + 900, 1, 3000)
    x = island("m2a_0", x + 500, 2, 3000)
    x = island("m2b_1", x + 270, 2, 3000)
    x = island("m2b_2", x + 270 + b_shift, 2, 3000)
    x = island("m2a_3", x + 270 + a_shift - b_shift, 2, 3000)
    if variant != "no_dummy":
        island("m2_dummy_r", x + 500 - a_shift, 1, 3000)
    x += 500 - a_shift + 880
    x = island("m1_1", x + 900 + shift, 2, 2000, y0=m1_y)
    x = island("m1_dummy_r", x + 500, 1, 2000, y0=m1_y)
    ring(-1500, -1500, x + 1500, 4500, variant == "cut_ring")


build_sky130(variant) if KIT == "sky130" else build(variant)
layout.write(out)
