# ---------------------------------------------------------------------------
# tia.tcl: SKY130 TIA core layout from the sizing file
# ---------------------------------------------------------------------------
#
#   SIZING=designs/sky130/tia.json OUT=build/gds/tia_sky130.gds \
#       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/tia.tcl
#
# Floorplan, bottom to top, inside a p+ guard ring (VSS):
#   NMOS row   minv_n | minvfs_n | mtail | rl rf2 rf1 | dummy m1/2 | dummy A B B A dummy | m1/2 dummy |
#              mchold | mfs_p | mfs_n | mrhold    (diffusion bottoms on one line, gates up, VSS
#              sources down onto the ring's bottom side; mfs_p in its own n-well, tapped to OUT)
#   bus band   one M4 bus a net, over the gap between the rows; REF has none
#   PMOS row   minv_p | minvfs_p | mhdr | mp2 | mp1 | mpu  in the VDD n-well, VDD tap strip on top
#              (diffusion tops on one line, gates down)
# Devices come from the kit's generators; the script draws the gate bars (li, mcon, M1), the drain
# tracks (M2), the risers (M3) up or down to the buses (M4), the taps and the ring.
# Each device is named by a text mark on the kit's text layer (83/44).
# Coordinates are integer nanometres, multiples of 5.

# ---------------------------------------------------------------- errors and arguments

proc fail {message} {
    puts stderr "tia.tcl: $message"
    exit 2
}

proc crash {message} {
    puts stderr "tia.tcl: $message"
    exit 1
}

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set design [expr {[info exists env(SIZING)] ? $env(SIZING) : "designs/sky130/tia.json"}]
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/gds/tia_sky130.gds"}]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

# ---------------------------------------------------------------- sizing file

# The size rules (grid, least sizes, pairs, units, dummies) are saunter's own, src/saunter/sizes.py,
# which `saunter netlist` applies too; Python reads and checks the file and hands back plain lines.
set reader {
import json, math, sys
sys.path.insert(0, sys.argv[1])
from saunter import sizes
path = sys.argv[2]
def fail(message):
    print("error", message)
    sys.exit(2)
try:
    raw = open(path, "rb").read()
except OSError as error:
    fail(f"cannot read the sizing file {path}: {error.strerror}")
try:
    data = json.loads(raw.decode("utf-8"))
except (UnicodeDecodeError, ValueError) as error:
    fail(f"{path} is not valid JSON: {error}")
if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
    fail(f"{path} has no 'devices' table")
if data.get("kit") != "sky130":
    fail(f"{path}: kit {data.get('kit')!r}; this layout is drawn for sky130")
try:
    sizes.check(data, path)
except sizes.SizeError as error:
    fail(str(error))
kinds = {"nmos": ("minv_n", "m1", "m2a", "m2b", "mtail", "minvfs_n", "mfs_n", "mchold", "mrhold"),
         "pmos": ("minv_p", "mhdr", "mp1", "mp2", "mpu", "minvfs_p", "mfs_p"),
         "res_high_po": ("rl", "rf1", "rf2")}
devices = data["devices"]
expected = {name: kind for kind, names in kinds.items() for name in names}
extra = sorted(set(devices) - set(expected))
if extra:
    fail(f"{path}: the layout draws no {', '.join(extra)}")
for name, kind in expected.items():
    d = devices.get(name)
    if d is None:
        fail(f"{path} lacks the device {name}")
    if d.get("kind") != kind:
        fail(f"{path}: {name} is of kind {d.get('kind')!r}, the layout expects {kind!r}")
import hashlib
print("sha256", hashlib.sha256(raw).hexdigest())
for name in sorted(expected):
    d = devices[name]
    nm = lambda v: int(round(v * 1000))
    fields = [name, nm(d["w_um"]), nm(d["l_um"]), d.get("ng", 1), d.get("units", 0), d.get("dummies", 0),
              d.get("parallel", 1)]
    print(" ".join(str(f) for f in fields))
}
# Magic keeps the child's stderr to itself, so the reader reports on stdout
if {[catch {exec $python -c $reader [file join $root src] $design} text]} {
    set found [lsearch -inline [split $text "\n"] "error *"]
    if {$found eq ""} {set found "error $python could not read $design: [lindex [split $text "\n"] end]"}
    fail [string range $found 6 end]
}
foreach line [split [string trim $text] "\n"] {
    if {[lindex $line 0] eq "sha256"} {
        set digest [lindex $line 1]
        continue
    }
    lassign $line name w l ng units dummies parallel
    set size($name) [dict create w $w l $l ng $ng units $units dummies $dummies parallel $parallel]
}
proc sz {name key} {
    global size
    return [dict get $size($name) $key]
}

# Magic writes no text on the kit's text layer (83/44), so the device marks are added to the top
# cell of the written GDS afterwards; readers such as layout/structure.py tell devices apart by them.
set marker {
import struct, sys
path, top = sys.argv[1], sys.argv[2].encode()
marks = sys.argv[3:]
data = open(path, "rb").read()

def real8(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:], "big") / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent

def record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload

out = bytearray()
pos, scale, current, done = 0, None, None, False
while pos + 4 <= len(data):
    size, kind = struct.unpack(">HH", data[pos:pos + 4])
    if size < 4:
        break
    body = data[pos + 4:pos + size]
    if kind in (0x0102, 0x0502):
        # dates of the library and each cell zeroed, so that a rebuild is the same byte for byte
        out += record(kind, bytes(len(body)))
        pos += size
        continue
    if kind == 0x0305:
        scale = 1e-9 / real8(body[8:16])
    elif kind == 0x0606:
        current = body.rstrip(b"\0")
    elif kind == 0x0700 and current == top:
        for k in range(0, len(marks), 3):
            text = marks[k].encode()
            if len(text) % 2:
                text += b"\0"
            x, y = (int(round(int(v) * scale)) for v in marks[k + 1:k + 3])
            out += record(0x0C00) + record(0x0D02, struct.pack(">h", 83)) + record(0x1602, struct.pack(">h", 44))
            out += record(0x1003, struct.pack(">ii", x, y)) + record(0x1906, text) + record(0x1100)
        done = True
    out += data[pos:pos + size]
    pos += size
out += data[pos:]
if not done or scale is None:
    print(f"no cell {top.decode()} in {path}")
    sys.exit(1)
open(path, "wb").write(out)
}

# ---------------------------------------------------------------- drawing primitives

proc um {v} {
    return [format "%.3fum" [expr {$v / 1000.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# shapes on M2 and M3 kept for the clearance checks of later wires
set shapes(m2) {}
set shapes(m3) {}

proc keep {layer x0 y0 x1 y1 net} {
    global shapes
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    lappend shapes($layer) [list $x0 $y0 $x1 $y1 $net]
    rect $layer $x0 $y0 $x1 $y1
}

proc clear {layer x0 y0 x1 y1 net space} {
    global shapes
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    # a shape of the same net counts too unless it lies in the same column: two risers of one net
    # a little apart would leave a notch and via3 cuts too close
    foreach s $shapes($layer) {
        lassign $s a0 b0 a1 b1 other
        if {$other eq $net && $a0 == $x0 && $a1 == $x1} continue
        if {$other eq $net && $a0 < $x1 && $x0 < $a1 && $b0 < $y1 && $y0 < $b1 && $layer eq "m2"} continue
        if {$a0 < $x1 + $space && $x0 < $a1 + $space && $b0 < $y1 + $space && $y0 < $b1 + $space} {
            return 0
        }
    }
    return 1
}

# via stacks, centred; the metal pads meet the one-direction enclosures (via.5a, via2.5, via3.5)
proc via1 {x y net {long y}} {
    set hx [expr {$long eq "y" ? 130 : 160}]
    set hy [expr {$long eq "y" ? 160 : 130}]
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    keep m2 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}] $net
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc via2 {x y net} {
    keep m2 [expr {$x - 140}] [expr {$y - 185}] [expr {$x + 140}] [expr {$y + 185}] $net
    keep m3 [expr {$x - 170}] [expr {$y - 170}] [expr {$x + 170}] [expr {$y + 170}] $net
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

proc via3 {x y net} {
    keep m3 [expr {$x - 170}] [expr {$y - 190}] [expr {$x + 170}] [expr {$y + 190}] $net
    rect m4 [expr {$x - 190}] [expr {$y - 200}] [expr {$x + 190}] [expr {$y + 200}]
    rect via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

# ---------------------------------------------------------------- devices

set RISER_HALF 170
set RISER_SPACE 300
set GAP 900                ;# between the extents of neighbours in a row
set DUMMY_GAP 20           ;# between a dummy's extent and its array's; 145 nm between gate bars
set terminals {}           ;# {net kind side x_lo x_hi y x_via} for the risers
set marks {}               ;# {text x y} naming each device on the text layer

proc terminal {net kind side xa xb y {xv {}}} {
    global terminals
    lappend terminals [list $net $kind $side $xa $xb $y $xv]
}

proc mark {text x y} {
    global marks
    lappend marks [list $text $x $y]
}

proc makecell {generator args} {
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    load tia_sky130
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Contact centre to finger centre and finger pitch of the kit's MOS generator: half the effective
# length (at least 92.5 nm between fingers, min_effl) plus 145 nm, rounded half up to Magic's 5 nm.
proc pitch {l nf} {
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 92.5} {set he 92.5}
    return [expr {2 * int(ceil(($he + 145) / 5.0 - 1e-9)) * 5}]
}

# One MOS device. side: +1 with gates up (NMOS row), -1 with gates down (PMOS row). nets: S D G;
# strips alternate S and D from the left. rail: the net whose strips run to the row's rail, and
# rail_y the rail's edge. A S strip on another net joins a M2 track beyond the far gate heads.
# Nets in local get no track or riser here: their S strips and gate bars are left in local_strips
# and local_bars for the caller to join. Returns the device's x extent.
proc mos {name kind w l nf x_left y_edge side nets rail rail_y {dummy 0} {local {}}} {
    global local_strips local_bars
    lassign $nets net_s net_d net_g
    set wf [expr {$w / $nf}]
    set dx [pitch $l $nf]
    set gpc [expr {$kind eq "nfet" ? 275 : 320}]
    set half [expr {$nf * $dx / 2 + 450}]
    set cx [expr {$x_left + $half}]
    set cy [expr {$y_edge + $side * $wf / 2}]
    set cell [makecell sky130_fd_pr__${kind}_01v8 w [expr {$wf / 1000.0}] l [expr {$l / 1000.0}] nf $nf \
                  guard 0 viagate 0 topc 1 botc 1]
    place $cell $cx $cy
    mark $name $cx $cy

    # gate heads: alternate bottom (even fingers) and top below 0.26 um with more than one finger
    set alternate [expr {$nf > 1 && $l < 260}]
    set head_half [expr {$l < 330 ? 165 : $l / 2}]
    set near_y [expr {$cy + $side * ($wf / 2 + $gpc)}]
    set far_y [expr {$cy - $side * ($wf / 2 + $gpc)}]
    set near {}
    set far {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$cx + int(round(($k - ($nf - 1) / 2.0) * $dx))}]
        if {!$alternate} {
            lappend near $gx
        } elseif {($k % 2 == 1) == ($side > 0)} {
            lappend near $gx
        } else {
            lappend far $gx
        }
    }
    set s0 [expr {$cx - $nf * $dx / 2}]
    set sn [expr {$cx + $nf * $dx / 2}]
    set bx0 [expr {[lindex $near 0] - $head_half}]
    set bx1 [expr {[lindex $near end] + $head_half}]
    if {$alternate} {
        # li ties at both ends join the far heads to the near bar
        set bx0 [expr {$s0 - 425}]
        set bx1 [expr {$sn + 425}]
        set fx0 [expr {[lindex $far 0] - $head_half}]
        set fx1 [expr {[lindex $far end] + $head_half}]
        rect li $bx0 [expr {$far_y - 85}] $bx1 [expr {$far_y + 85}]
        rect li $bx0 [expr {$far_y - 85}] [expr {$bx0 + 170}] [expr {$near_y + 85}]
        rect li [expr {$bx1 - 170}] [expr {$far_y - 85}] $bx1 [expr {$near_y + 85}]
    }
    rect li $bx0 [expr {$near_y - 85}] $bx1 [expr {$near_y + 85}]
    rect mcon [expr {$bx0 + 60}] [expr {$near_y - 85}] [expr {$bx1 - 60}] [expr {$near_y + 85}]
    # 240 nm of M1 keeps 140 nm (m1.2) from the strips, which end at the diffusion
    set mx0 [expr {min($bx0, $cx - $half + 100)}]
    set mx1 [expr {max($bx1, $cx + $half - 100)}]
    rect m1 $mx0 [expr {$near_y - 120}] $mx1 [expr {$near_y + 120}]

    # strips
    set rail_edge [expr {$cy - $side * $wf / 2}]
    set s_track [expr {$far_y - $side * 400}]
    set d_strips {}
    set s_strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$s0 + $j * $dx}]
        set net [expr {$j % 2 == 0 ? $net_s : $net_d}]
        if {$dummy} {
            # every strip runs to the rail, and the first one up to the gate bar
            rect m1 [expr {$sx - 115}] $rail_y [expr {$sx + 115}] $rail_edge
            if {$j == 0} {rect m1 [expr {$sx - 115}] $cy [expr {$sx + 115}] $near_y}
        } elseif {$net eq $rail} {
            rect m1 [expr {$sx - 115}] $rail_y [expr {$sx + 115}] $rail_edge
        } elseif {$j % 2 == 0} {
            rect m1 [expr {$sx - 115}] $s_track [expr {$sx + 115}] $rail_edge
            via1 $sx $s_track $net
            lappend s_strips $sx
        } else {
            via1 $sx $cy $net
            lappend d_strips $sx
        }
    }
    if {$dummy} {
        return [list [expr {$cx - $half}] [expr {$cx + $half}]]
    }
    # tracks run the device's width, so that its risers can spread out
    set tx0 [expr {$cx - $half + 100}]
    set tx1 [expr {$cx + $half - 100}]
    if {[llength $d_strips]} {
        keep m2 $tx0 [expr {$cy - 185}] $tx1 [expr {$cy + 185}] $net_d
        terminal $net_d track $side [expr {$tx0 + 140}] [expr {$tx1 - 140}] $cy
    }
    if {[llength $s_strips] && $net_s in $local} {
        foreach sx $s_strips {lappend local_strips($net_s) [list $sx $s_track]}
    } elseif {[llength $s_strips]} {
        keep m2 $tx0 [expr {$s_track - 185}] $tx1 [expr {$s_track + 185}] $net_s
        terminal $net_s track $side [expr {$tx0 + 140}] [expr {$tx1 - 140}] $s_track
    }
    if {$net_g in $local} {
        lappend local_bars($net_g) [list $mx0 $mx1 $near_y]
    } else {
        terminal $net_g bar $side [expr {$mx0 + 160}] [expr {$mx1 - 160}] $near_y
    }
    return [list [expr {$cx - $half}] [expr {$cx + $half}]]
}

# One res_high_po body or several equal ones in parallel, bottom edge of the heads at y_bottom;
# the M1 pads of the heads at each end are joined, and each end is a terminal.
proc resistor {name w l bars x_left y_bottom net_bottom net_top} {
    set tag [expr {$w == 350 ? "0p35" : $w == 690 ? "0p69" : $w == 1410 ? "1p41" : $w == 2850 ? "2p85" : "5p73"}]
    set cell [makecell sky130_fd_pr__res_high_po_$tag w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] guard 0]
    set half [expr {max($w / 2 + 460, 1000)}]
    set cy [expr {$y_bottom + $l / 2 + 2080}]
    set xs {}
    for {set b 0} {$b < $bars} {incr b} {
        set x [expr {$x_left + $half + $b * (2 * $half + 600)}]
        place $cell $x $cy
        lappend xs $x
        mark [expr {$bars > 1 ? "${name}_$b" : $name}] $x $cy
    }
    set pad [expr {max($w / 2 - 150, 0)}]
    set x0 [expr {$x_left + 170}]
    set x1 [expr {[lindex $xs end] + $half - 170}]
    foreach {end net} [list -1 $net_bottom 1 $net_top] {
        set y [expr {$cy + $end * ($l / 2 + 1000)}]
        if {$bars > 1} {
            rect m1 [lindex $xs 0] [expr {$y - 400}] [lindex $xs end] [expr {$y + 400}]
        }
        terminal $net pad 1 $x0 $x1 $y [lindex $xs 0]
    }
    return [list $x_left [expr {[lindex $xs end] + $half}]]
}

# ---------------------------------------------------------------- the cell

if {[catch {
cellname rename (UNNAMED) tia_sky130
load tia_sky130
snap internal

# ---- NMOS row: diffusion bottoms at y = 0, gates up; the ring's bottom side is the VSS rail
set RAIL_TOP -1200
set x 0
set nrow {}
proc nplace {name w l nf nets {dummy 0} {local {}} {y_edge 0}} {
    global x GAP RAIL_TOP nrow
    set extent [mos $name nfet $w $l $nf $x $y_edge 1 $nets VSS $RAIL_TOP $dummy $local]
    lappend nrow [list $name {*}$extent]
    set x [expr {[lindex $extent 1] + $GAP}]
    return $extent
}
nplace minv_n [sz minv_n w] [sz minv_n l] [sz minv_n ng] {VSS enb EN}
nplace minvfs_n [sz minvfs_n w] [sz minvfs_n l] [sz minvfs_n ng] {VSS fsb FS}
nplace mtail [sz mtail w] [sz mtail l] [sz mtail ng] {VSS tail G2EN}

foreach {name bottom top} {rl OUT hd rf2 OUT MID rf1 IN MID} {
    set extent [resistor $name [sz $name w] [sz $name l] [sz $name parallel] $x 0 $bottom $top]
    set x [expr {[lindex $extent 1] + $GAP}]
}

# M1 in two equal halves about the pair, each with its dummy at the outer end. M1 and the pair
# are centred on one line, so that they share their centroid in y as well as in x.
set m1_ng [expr {[sz m1 ng] / 2}]
set m1_wf [expr {[sz m1 w] / [sz m1 ng]}]
set dummy_m1 [expr {$m1_wf * [sz m1 dummies]}]
set unit_ng [expr {[sz m2a ng] / [sz m2a units]}]
set unit_w [expr {[sz m2a w] / [sz m2a units]}]
set pair_wf [expr {$unit_w / $unit_ng}]
set core_wf [expr {max($m1_wf, $pair_wf)}]
set m1_y [expr {($core_wf - $m1_wf) / 10 * 5}]
set pair_y [expr {($core_wf - $pair_wf) / 10 * 5}]

nplace m1_dummy_l $dummy_m1 [sz m1 l] [sz m1 dummies] {VSS VSS VSS} 1 {} $m1_y
set x [expr {$x - $GAP + $DUMMY_GAP}]
nplace m1_0 [expr {$m1_wf * $m1_ng}] [sz m1 l] $m1_ng {VSS OUT IN} 0 {} $m1_y

# the pair, common-centroid: dummy, A B B A (twice for four units), dummy; tails on one track
nplace m2_dummy_l [expr {$pair_wf * [sz m2a dummies]}] [sz m2a l] [sz m2a dummies] {VSS VSS VSS} 1 {} $pair_y
set x [expr {$x - $GAP + $DUMMY_GAP}]
set order [string repeat ABBA [expr {[sz m2a units] / 2}]]
set pair_x0 $x
for {set k 0} {$k < [string length $order]} {incr k} {
    if {[string index $order $k] eq "A"} {
        nplace m2a_$k $unit_w [sz m2a l] $unit_ng {tail a OUT} 0 tail $pair_y
    } else {
        nplace m2b_$k $unit_w [sz m2a l] $unit_ng {tail OUT MID} 0 tail $pair_y
    }
}

# one tail track under all units, with one riser where there is room
set pair_x1 [expr {$x - $GAP}]
set tail_y [expr {$pair_y - 275 - 400}]
keep m2 [expr {$pair_x0 + 100}] [expr {$tail_y - 185}] [expr {$pair_x1 - 100}] [expr {$tail_y + 185}] tail
terminal tail track 1 [expr {$pair_x0 + 240}] [expr {$pair_x1 - 240}] $tail_y
set x [expr {$x - $GAP + $DUMMY_GAP}]
nplace m2_dummy_r [expr {$pair_wf * [sz m2a dummies]}] [sz m2a l] [sz m2a dummies] {VSS VSS VSS} 1 {} $pair_y
nplace m1_1 [expr {$m1_wf * $m1_ng}] [sz m1 l] $m1_ng {VSS OUT IN} 0 {} $m1_y
set x [expr {$x - $GAP + $DUMMY_GAP}]
nplace m1_dummy_r $dummy_m1 [sz m1 l] [sz m1 dummies] {VSS VSS VSS} 1 {} $m1_y

# ---- hold group: mchold, mfs_p, mfs_n, mrhold. REF has no bus: the sources of the transmission
# gate and mrhold share one short M2 track beyond the far gate heads, which rises over mchold's
# own gate to its bar. Its wiring capacitance slows the fast-settle window at ss and -40 C.
nplace mchold [sz mchold w] [sz mchold l] [sz mchold ng] {VSS VSS REF} 0 REF

# mfs_p in the NMOS row, in its own n-well with an n+ tap on OUT at its left
set fs_wf [expr {[sz mfs_p w] / [sz mfs_p ng]}]
set well_x0 $x
set tap_x0 [expr {$well_x0 + 300}]
set tap_x1 [expr {$tap_x0 + 900}]
set fs_extent [mos mfs_p pfet [sz mfs_p w] [sz mfs_p l] [sz mfs_p ng] [expr {$tap_x1 + 300}] 0 1 \
                   {REF OUT fsb} none $RAIL_TOP 0 REF]
set well_x1 [expr {[lindex $fs_extent 1] + 100}]
set tap_h [expr {max($fs_wf, 1000)}]
rect nwell $well_x0 -720 $well_x1 [expr {$tap_h + 720}]
rect nsd $tap_x0 0 $tap_x1 $tap_h
rect nsc [expr {$tap_x0 + 130}] 200 [expr {$tap_x0 + 300}] [expr {$tap_h - 200}]
rect li [expr {$tap_x0 + 50}] 50 [expr {$tap_x1 - 50}] [expr {$tap_h - 50}]
rect mcon [expr {$tap_x0 + 560}] 200 [expr {$tap_x0 + 730}] [expr {$tap_h - 200}]
rect m1 $tap_x0 0 $tap_x1 $tap_h
via1 [expr {$tap_x0 + 300}] [expr {$fs_wf / 2}] OUT
keep m2 [expr {$tap_x0 + 170}] [expr {$fs_wf / 2 - 185}] [expr {[lindex $fs_extent 0] + 240}] [expr {$fs_wf / 2 + 185}] OUT
set x [expr {$well_x1 + $GAP}]

nplace mfs_n [sz mfs_n w] [sz mfs_n l] [sz mfs_n ng] {REF OUT FS} 0 REF
nplace mrhold [sz mrhold w] [sz mrhold l] [sz mrhold ng] {REF OUT VDD} 0 REF
set n_x1 [expr {$x - $GAP}]

# REF: the source track, and a drop from mchold's bar over its gate
lassign [lindex $local_bars(REF) 0] bar_x0 bar_x1 bar_y
set drop_x [expr {($bar_x0 + $bar_x1) / 10 * 5}]
set xs {}
set ys {}
foreach strip $local_strips(REF) {
    lappend xs [lindex $strip 0]
    lappend ys [lindex $strip 1]
}
set ref_x0 [expr {min($drop_x, [tcl::mathfunc::min {*}$xs]) - 140}]
set ref_x1 [expr {[tcl::mathfunc::max {*}$xs] + 140}]
set ref_y0 [expr {[tcl::mathfunc::min {*}$ys] - 185}]
set ref_y1 [expr {[tcl::mathfunc::max {*}$ys] + 185}]
keep m2 $ref_x0 $ref_y0 $ref_x1 $ref_y1 REF
via1 $drop_x $bar_y REF x
keep m2 [expr {$drop_x - 140}] $ref_y0 [expr {$drop_x + 140}] [expr {$bar_y + 160}] REF

# ---- bus band
set n_top 0
foreach t $terminals {
    lassign $t net kind side xa xb y
    if {$side > 0 && $y > $n_top} {set n_top $y}
}
set BUSES {IN G2EN MID tail OUT hd a FS EN enb fsb VDD}
set BUS_PITCH 800
set band_y0 [expr {$n_top + 1400}]
set i 0
foreach net $BUSES {
    set bus_y($net) [expr {$band_y0 + $i * $BUS_PITCH}]
    incr i
}
set band_y1 [expr {$bus_y([lindex $BUSES end]) + 200}]

# ---- PMOS row: diffusion tops at y_p, gates down; VDD tap strip above
set wf_max 0
foreach name {minv_p minvfs_p mhdr mp2 mp1 mpu} {
    set wf_max [expr {max($wf_max, [sz $name w] / [sz $name ng])}]
}
set y_p [expr {$band_y1 + 1400 + $wf_max + 320 + 145}]
set VDD_Y0 [expr {$y_p + 1000}]
set VDD_Y1 [expr {$VDD_Y0 + 900}]
set x 0
proc pplace {name nets {rail VDD}} {
    global x GAP VDD_Y0 y_p
    set extent [mos $name pfet [sz $name w] [sz $name l] [sz $name ng] $x $y_p -1 $nets $rail $VDD_Y0]
    set x [expr {[lindex $extent 1] + $GAP}]
    return $extent
}
set p_x0 0
pplace minv_p {VDD enb EN}
pplace minvfs_p {VDD fsb FS}
pplace mhdr {VDD hd enb}
pplace mp2 {VDD OUT a}
pplace mp1 {VDD a a}
pplace mpu {VDD a EN}
set p_x1 [expr {$x - $GAP}]

# VDD: n+ tap strip and M1 rail over the row, one n-well around both
rect nwell [expr {$p_x0 - 300}] [expr {$y_p - $wf_max - 320 - 700}] [expr {$p_x1 + 300}] [expr {$VDD_Y1 + 500}]
rect nsd [expr {$p_x0 + 200}] $VDD_Y0 [expr {$p_x1 - 200}] $VDD_Y1
rect nsc [expr {$p_x0 + 400}] [expr {$VDD_Y0 + 130}] [expr {$p_x1 - 400}] [expr {$VDD_Y0 + 300}]
rect li [expr {$p_x0 + 200}] [expr {$VDD_Y0 + 50}] [expr {$p_x1 - 200}] [expr {$VDD_Y1 - 50}]
rect mcon [expr {$p_x0 + 400}] [expr {$VDD_Y0 + 560}] [expr {$p_x1 - 400}] [expr {$VDD_Y0 + 730}]
rect m1 [expr {$p_x0 + 200}] $VDD_Y0 [expr {$p_x1 - 200}] $VDD_Y1
terminal VDD pad -1 [expr {$p_x0 + 600}] [expr {$p_x1 - 600}] [expr {$VDD_Y0 + 450}] [expr {$p_x0 + 600}]

# ---- risers: M3 from each terminal to its bus, leftmost free place first; the narrowest
# ranges are placed first
set order {}
foreach t $terminals {
    lassign $t net kind side xa xb
    lappend order [list [expr {$xb - $xa}] $t]
}
foreach item [lsort -integer -index 0 $order] {
    lassign [lindex $item 1] net kind side xa xb y xv
    if {![info exists bus_y($net)]} {crash "no bus for net $net"}
    set by $bus_y($net)
    # the riser starts at the via2 that lands on the terminal's M2
    set y0 [expr {$kind eq "bar" ? $y + $side * 400 : $y}]
    set ya [expr {min($y0, $by) - 190}]
    set yb [expr {max($y0, $by) + 190}]
    set found {}
    for {set cand [expr {$xa / 5 * 5 + 5}]} {$cand <= $xb} {incr cand 10} {
        foreach cand [list $cand] {
            if {![clear m3 [expr {$cand - 170}] $ya [expr {$cand + 170}] $yb $net 300]} continue
            if {$kind eq "bar"} {
                if {![clear m2 [expr {$cand - 150}] [expr {$y - $side * 160}] [expr {$cand + 150}] [expr {$y0 + $side * 185}] $net 140]} continue
            } elseif {$kind eq "pad"} {
                if {![clear m2 [expr {min($cand, $xv) - 140}] [expr {$y - 185}] [expr {max($cand, $xv) + 140}] [expr {$y + 185}] $net 140]} continue
            }
            set found $cand
            break
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        fail "no room for the $net riser from $kind at ([expr {$xa / 1000.0}]..[expr {$xb / 1000.0}] um, [expr {$y / 1000.0}] um)"
    }
    set xr $found
    if {$kind eq "bar"} {
        via1 $xr $y $net x
        keep m2 [expr {$xr - 150}] [expr {$y - $side * 160}] [expr {$xr + 150}] [expr {$y0 + $side * 185}] $net
    } elseif {$kind eq "pad"} {
        via1 $xv $y $net
        keep m2 [expr {min($xr, $xv) - 140}] [expr {$y - 185}] [expr {max($xr, $xv) + 140}] [expr {$y + 185}] $net
    }
    via2 $xr $y0 $net
    keep m3 [expr {$xr - 170}] $ya [expr {$xr + 170}] $yb $net
    via3 $xr $by $net
    lappend bus_x0($net) $xr
}
foreach net $BUSES {
    if {![info exists bus_x0($net)]} continue
    set xs [lsort -integer $bus_x0($net)]
    set bx0 [expr {[lindex $xs 0] - 190}]
    set bx1 [expr {max([lindex $xs end] + 190, $bx0 + 1200)}]
    rect m4 $bx0 [expr {$bus_y($net) - 200}] $bx1 [expr {$bus_y($net) + 200}]
    set bus_box($net) [list $bx0 [expr {$bus_y($net) - 200}] $bx1 [expr {$bus_y($net) + 200}]]
}

# ---- guard ring: p+ tap, li and M1, on VSS; its bottom side is the NMOS row's rail
set ring_x0 [expr {min(0, $p_x0) - 1500}]
set ring_x1 [expr {max($n_x1, $p_x1) + 1500}]
set ring_y0 [expr {$RAIL_TOP - 900}]
set ring_y1 [expr {$VDD_Y1 + 1800}]
set RING 900
foreach {x0 y0 x1 y1} [list \
        $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $RING}] \
        $ring_x0 [expr {$ring_y1 - $RING}] $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 [expr {$ring_x0 + $RING}] $ring_y1 \
        [expr {$ring_x1 - $RING}] $ring_y0 $ring_x1 $ring_y1] {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 50}] [expr {$y0 + 50}] [expr {$x1 - 50}] [expr {$y1 - 50}]
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect psc [expr {$x0 + 250}] [expr {$y0 + 130}] [expr {$x1 - 250}] [expr {$y0 + 300}]
        rect mcon [expr {$x0 + 250}] [expr {$y0 + 560}] [expr {$x1 - 250}] [expr {$y0 + 730}]
    } else {
        rect psc [expr {$x0 + 130}] [expr {$y0 + 1100}] [expr {$x0 + 300}] [expr {$y1 - 1100}]
        rect mcon [expr {$x0 + 560}] [expr {$y0 + 1100}] [expr {$x0 + 730}] [expr {$y1 - 1100}]
    }
}
mark guard_ring [expr {($ring_x0 + $ring_x1) / 2}] [expr {$ring_y0 + $RING / 2}]

# ---- ports: labels on the metal of each net, in the top cell
proc pin {net layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make
}
foreach net {IN OUT EN FS G2EN} {
    lassign $bus_box($net) x0 y0 x1 y1
    pin $net m4 $x0 $y0 [expr {$x0 + 800}] $y1
}
pin REF m2 [expr {$ref_x1 - 800}] $ref_y0 $ref_x1 $ref_y1
pin VDD m1 [expr {$p_x0 + 200}] $VDD_Y0 [expr {$p_x0 + 1200}] $VDD_Y1
pin VSS m1 $ring_x0 $ring_y0 [expr {$ring_x0 + 1000}] [expr {$ring_y0 + $RING}]

select top cell
set bb [box values]

# ---- output: GDS and the sizing file's sha256, each whole under its own name
file mkdir [file dirname $out]
set stamp "[file rootname $out].stamp"
set part "[file rootname $out]_part"
gds write $part.gds
set words {}
foreach m $marks {lappend words {*}$m}
if {[catch {exec $python -c $marker $part.gds tia_sky130 {*}$words} text]} {
    crash "the device marks were not written: $text"
}
set f [open $stamp.part w]
puts $f $digest
close $f
file rename -force $part.gds $out
file rename -force $stamp.part $stamp
lassign $bb x0 y0 x1 y1
puts [format "tia.tcl: wrote %s (%.2f um x %.2f um) from %s" $out [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}] $design]
} message]} {
    crash "$message"
}
quit -noprompt
