# Nagsteer switch core layout

# Set the grid (um)
# Rows alternate in orientation so that neighbours share rails and wells: even rows have VSS at
# the bottom, odd rows are flipped. A pair is one bit's column: Q tiles on the left, QB tiles
# mirrored on the right, the tails between their switches.
set row 5.1
set rows 36
set pairWidth 18.0
set pairs 8
set nmosTop 1.35
set gateY 1.685
set pmosBottom 2.02
set wellBottom 1.69
set gate1 0.9
set gate2 2.16
set gate3 3.42
set gate4 4.68
set gate5 5.98
set switchX 7.25
set bottomEdge -7.0
set topEdge [expr {$rows * $row + 5.2}]
set leftEdge -2.7
set rightEdge [expr {$pairs * $pairWidth + 2.7}]

# Set the strap slots (tile x, metal2)
array set slot {teb 0.4 ap 0.48 tebs 0.9 a 1.32 an 1.74 in 2.16 aStub 2.58 tsel 3.42 pds 4.68 gp 5.10 g 5.52 aPad 5.98}
set bottomVia 1.03
set topVia 4.52
set switchBottom 0.5
set tailBarY 1.9
set ioutX 7.03
set ioutVias {0.95 2.85}
set selectTrackY 3.6

# Define paint helpers
proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y {lower v} {upper v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer dir} [list metal1 $lower metal2 $upper] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via4 {x y {cuts 1}} {
    set half [expr {0.59 + 0.8 * ($cuts - 1)}]
    rect via4 [expr {$x - $half}] [expr {$y - 0.59}] [expr {$x + $half}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - $half - 0.12}] [expr {$y - 0.71}] [expr {$x + $half + 0.12}] [expr {$y + 0.71}]
}

# Stack vias up to metal3 or metal4
# A metal3 pad that carries no wire is widened to the metal3 minimum area, along pad (h or v).
proc stack {x y top {lower h} {pad h}} {
    via1 $x $y $lower v
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} {
        via3 $x $y
        if {$pad eq "h"} {
            rect metal3 [expr {$x - 0.33}] [expr {$y - 0.185}] [expr {$x + 0.33}] [expr {$y + 0.185}]
        } else {
            rect metal3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}]
        }
    }
}

proc gatecontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Make the devices from the kit's generators
# Keys name the width in hundredths of a um; a trailing L marks a long channel (0.6 um, 0.5 for
# n042L, or the length in um written after it) and a trailing T a turned device with its gate pad
# on top. Each entry holds the generated cell and the shift of its origin above the diffusion
# centre: a top gate pad moves it 0.155 um on an nfet and 0.18 um on a pfet.
proc fet {type w l topc} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l nf 1 guard 0 topc $topc botc 0]
}

# Make one cell for each finger size; they serve: n042 MNN2 and the test-select nfets, n042L the
# test select's WAKEB nfets, n064 MAN1 to MAN3, n074L MNN1, n085L and p252 the dummy's NOR load,
# n280 the switch, p042 the wake pull-ups, p084 MAP1 to MAP3 and the splitter's pfets, p200 the
# test select's strong pull-ups and the NAND pull-ups, p220 MNP1 and MNP2. In the test-enable tile
# n042L2 and p084L15 are the starved inverter (L = 2 and 1.5 um), n200L1 its MOS cap, n200 the
# NAND pull-downs, n100T and p400T the NOR.
foreach {key type w l topc} {
    n042 nfet 0.42 0.15 0
    n042L nfet 0.42 0.5 0
    n042L2 nfet 0.42 2 0
    n064 nfet 0.64 0.15 0
    n074L nfet 0.74 0.6 0
    n085L nfet 0.85 0.6 0
    n280 nfet 2.8 0.15 1
    n200 nfet 2.0 0.15 1
    n200L1 nfet 2.0 1 1
    n100T nfet 1.0 0.15 1
    p042 pfet 0.42 0.15 0
    p084 pfet 0.84 0.15 0
    p084L15 pfet 0.84 1.5 0
    p200 pfet 2.0 0.15 0
    p220 pfet 2.2 0.15 0
    p252 pfet 2.52 0.15 0
    p400T pfet 4.0 0.15 1
} {
    set device($key) [list [fet $type $w $l $topc] [expr {($type eq "nfet" ? 0.155 : 0.18) * $topc}]]
}

proc nmos {key x width} {
    global device nmosTop
    lassign $device($key) cell shift
    place $cell $x [expr {$nmosTop - $width / 2.0 + $shift}]
}

proc pmos {key x width} {
    global device pmosBottom
    lassign $device($key) cell shift
    place $cell $x [expr {$pmosBottom + $width / 2.0 + $shift}]
}

# Join a column's gates through one contact in the gap between the rows
proc gates {x nmosLength pmosLength} {
    global nmosTop gateY pmosBottom
    if {$nmosLength > 0} {
        rect poly [expr {$x - $nmosLength / 2.0}] $nmosTop [expr {$x + $nmosLength / 2.0}] $gateY
    }
    if {$pmosLength > 0} {
        rect poly [expr {$x - $pmosLength / 2.0}] $gateY [expr {$x + $pmosLength / 2.0}] $pmosBottom
    }
    gatecontact $x $gateY
}

# Draw the input stage shared by slice and dummy
# Both tiles put the same devices and wires around the IN contact, so a Q bus sees the same
# load from a real slice as from a dummy.
proc inputStage {} {
    global gate1 gate2 gate3 gate5 nmosTop pmosBottom row gateY slot bottomVia topVia
    nmos n064 $gate1 0.64
    nmos n064 $gate2 0.64
    pmos p084 $gate2 0.84
    pmos p084 $gate3 0.84
    gates $gate2 0.15 0.15

    # Join an, A and ap
    rect metal1 1.005 [expr {$nmosTop - 0.64}] 2.055 $nmosTop
    rect metal1 1.005 $pmosBottom 2.055 [expr {$pmosBottom + 0.84}]
    rect metal1 2.265 $pmosBottom 3.315 4.66
    rect metal1 0.30 4.38 3.315 4.66
    rect metal1 0.565 0 0.795 $nmosTop

    # Reach the straps
    via1 $slot(ap) $topVia h v
    via1 $slot(tebs) $gateY h v
    via1 $slot(a) 2.44 h v
    via1 $slot(an) $bottomVia h v
    stack $slot(in) $gateY 4
    stack $slot(aStub) $bottomVia 3
    stack $slot(aPad) $bottomVia 3
    rect metal1 5.85 [expr {$bottomVia - 0.18}] 6.11 $gateY
    rect metal3 [expr {$slot(a) - 0.19}] [expr {$bottomVia - 0.165}] [expr {$slot(aPad) + 0.19}] [expr {$bottomVia + 0.165}]
    via2 $slot(a) $bottomVia
}

# Draw the slice tile: one driver rail and its switch
load nagsteer_swcore_slice
inputStage
nmos n064 $gate3 0.64
nmos n042 $gate4 0.42
nmos n074L $gate5 0.74
pmos p084 $gate1 0.84
pmos p220 $gate4 2.2
pmos p220 $gate5 2.2
lassign $device(n280) cell shift
place $cell $switchX [expr {$switchBottom + 1.4 + $shift}]
gates $gate1 0.15 0.15
gates $gate3 0.15 0.15
gates $gate4 0.15 0.15
gates $gate5 0.6 0.15

# Wire the slice's plates and rails
rect metal1 0.565 $pmosBottom 0.795 4.66
rect metal1 2.265 [expr {$nmosTop - 0.64}] 3.315 $nmosTop
rect metal1 3.525 0 4.575 $nmosTop
rect metal1 3.525 $pmosBottom 4.575 $row
rect metal1 4.785 [expr {$nmosTop - 0.42}] 5.65 $nmosTop
rect metal1 4.785 $pmosBottom 5.875 [expr {$pmosBottom + 2.2}]
rect metal1 6.085 $pmosBottom 6.315 4.66
rect metal1 5.34 4.38 6.315 4.66
rect metal1 6.31 0 6.54 $nmosTop
rect metal1 6.085 3.46 7.395 3.69

# Reach the slice's own straps, the outputs and the tail
via1 $slot(tsel) $gateY h v
via1 $slot(pds) $gateY h v
via1 $slot(gp) 3.1 h v
via1 $slot(g) $bottomVia v v
via1 $slot(g) $topVia h v
foreach y $ioutVias { stack $ioutX $y 4 h v }
via1 7.47 $tailBarY v v

# Draw the dummy tile: the input stage with the NOR gates as its load
load nagsteer_swcore_dummy
inputStage
pmos p252 $gate5 2.52
nmos n085L $gate5 0.85
gates $gate1 0.15 0
gates $gate3 0 0.15
gates $gate5 0.6 0.15

# Wire the dummy's plates and rails; its test-select pfet is held on from VSS
rect metal1 2.265 [expr {$nmosTop - 0.64}] 2.71 $nmosTop
rect metal1 3.525 $pmosBottom 3.755 $row
rect metal1 3.275 0 3.565 $gateY
rect metal1 5.645 $pmosBottom 5.875 $row
rect metal1 6.085 $pmosBottom 6.315 $row
rect metal1 5.42 0 5.65 $nmosTop
rect metal1 6.31 0 6.54 $nmosTop

# Draw the test-select tile: the phase splitter in the middle, the OAI21 of TSELP on the left and
# its mirror image, the OAI21 of TSELN, on the right
# The two gates are drawn by one procedure, so TSELP and TSELN carry the same wiring. The splitter
# sends TN to the left and TD to the right on metal2 runs of equal capacitance.
load nagsteer_swcore_testselect
set wakeY 2.6
set tselX 5.42

proc half {side x} {
    global pairWidth
    return [expr {$side eq "P" ? $x : $pairWidth - $x}]
}

proc halfRect {side layer x0 y0 x1 y1} {
    set a [half $side $x0]
    set b [half $side $x1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

proc oai {side} {
    global gateY wakeY row tselX
    set wake [half $side 4.79]
    set gate [half $side 6.05]
    set mode [half $side 7.05]
    nmos n042L $wake 0.42
    pmos p042 $wake 0.42
    nmos n042 $gate 0.42
    pmos p200 $gate 2.0
    nmos n042 $mode 0.42
    pmos p200 $mode 2.0
    gates $wake 0.5 0.15
    gates $gate 0.15 0.15
    gates $mode 0.15 0.15

    # Join the stacks and tie the rails
    halfRect $side metal1 5.07 0.93 5.945 1.35
    halfRect $side metal1 6.155 0.93 6.945 1.35
    halfRect $side metal1 4.895 2.02 5.945 2.44
    halfRect $side metal1 6.155 2.02 6.945 4.02
    halfRect $side metal1 4.28 0 4.51 1.35
    halfRect $side metal1 4.455 2.02 4.685 $row
    halfRect $side metal1 7.155 2.02 7.385 $row

    # Return the nfet stack's node under the output strips
    halfRect $side metal1 5.19 0.45 7.385 0.68
    halfRect $side metal1 5.19 0.45 5.42 1.0
    halfRect $side metal1 7.155 0.45 7.385 1.35

    # Join the output's two strips on metal2 and take it to metal3
    via1 [half $side $tselX] 2.23 v v
    via1 [half $side 6.55] 1.14 v v
    halfRect $side metal2 [expr {$tselX - 0.13}] 0.845 [expr {$tselX + 0.13}] 2.41
    halfRect $side metal2 [expr {$tselX - 0.13}] 1.01 6.68 1.27
    via2 [half $side $tselX] 1.03

    # Reach TEB, WAKEB and the splitter's output
    stack $mode $gateY 3
    via1 $wake $gateY h v
    rect metal2 [expr {$wake - 0.13}] $gateY [expr {$wake + 0.13}] $wakeY
    via2 $wake $wakeY
    via1 $gate $gateY h v
    rect metal2 [expr {$gate - 0.13}] $gateY [expr {$gate + 0.13}] 3.13
}

oai P
oai N

# Draw the splitter: an inverter for TN and an always-on pass gate for TD
# The pass gate's nfet and pfet stand 0.7 um apart: their gates tie to opposite rails, and two
# gate contacts do not fit one above the other in the gap between the rows.
nmos n042 8.25 0.42
pmos p084 8.25 0.84
gates 8.25 0.15 0.15
nmos n042 9.25 0.42
gates 9.25 0.15 0
pmos p084 9.95 0.84
gates 9.95 0 0.15

# Tie the inverter and the pass gate's gates to the rails
rect metal1 8.355 0 8.585 $nmosTop
rect metal1 8.355 $pmosBottom 8.585 $row
rect metal1 9.135 $gateY 9.365 $row
rect metal1 9.835 0 10.065 $gateY

# Route T from the track to the inverter's gate and the pass gate
via1 8.25 $gateY h h
rect metal2 8.07 [expr {$gateY - 0.13}] 9.16 [expr {$gateY + 0.13}]
via1 9.03 1.14 v v
via1 9.73 2.44 v v
rect metal2 8.9 0.96 9.16 [expr {$selectTrackY + 0.185}]
rect metal2 8.9 2.31 9.86 2.57
via2 9.03 $selectTrackY
rect metal3 6.79 [expr {$selectTrackY - 0.15}] 10.21 [expr {$selectTrackY + 0.15}]

# Route TN to the left gate and TD to the right gate
rect metal1 7.55 0.93 8.145 $nmosTop
rect metal1 7.55 $pmosBottom 8.145 2.86
rect metal1 7.55 0.93 7.77 2.86
via1 7.66 1.14 v v
rect metal2 7.53 0.96 7.79 3.13
rect metal2 5.92 2.87 7.79 3.13
via1 9.47 1.14 v v
via1 10.17 2.44 v v
rect metal2 9.34 1.01 10.3 1.27
rect metal2 10.04 1.01 10.3 3.13
rect metal2 10.04 2.87 12.08 3.13

# Draw the test-enable tile over the top rows of pairs 2 and 3
# The left half makes TED, a delayed copy of TEST_EN (a starved inverter with a MOS cap on its
# drain, then a restoring inverter), and TEBS, their NAND. Its 2 um nfets stand upright in a
# window of the well. The right half is the NOR that makes TEB, all four devices turned so that the
# two 4 um pull-ups stack in the pmos row. TEST_EN, TED and TEDB run on metal3 at three heights;
# each gate reaches its line on a metal2 stub.
load nagsteer_swcore_testenable
set enableWindow {7.15 11.48}
set padY 2.775
set tedbY 2.775
set enableY 3.45
set tedY 4.15

# Stand a device in the window, its diffusion from 0.5 um up
proc upright {key x width} {
    global device
    lassign $device($key) cell shift
    place $cell $x [expr {0.5 + $width / 2.0 + $shift}]
}

# Turn a device with its gate pad on the right (R) or on the left (L)
proc turned {key x y side} {
    global device
    lassign $device($key) cell shift
    if {$side eq "R"} {
        place $cell [expr {$x + $shift}] $y 90
    } else {
        place $cell [expr {$x - $shift}] $y 270
    }
}

# Take a gate or a strip to a metal3 line on a metal2 stub
proc riser {x y lineY {lower h}} {
    via1 $x $y $lower v
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $lineY)}] [expr {$x + 0.13}] [expr {max($y, $lineY)}]
    via2 $x $lineY
}

# Draw the starved inverter, the restoring inverter and the NAND pull-ups in the rows
nmos n042L2 4.3 0.42
pmos p084L15 4.3 0.84
gates 4.3 2.0 1.5
nmos n042 6.55 0.42
pmos p084 6.55 0.84
gates 6.55 0.15 0.15
pmos p200 12.05 2.0
pmos p200 13.31 2.0
gates 12.05 0 0.15
gates 13.31 0 0.15

# Draw the MOS cap and the NAND pull-downs in the window
upright n200L1 8.3 2.0
upright n200 9.75 2.0
upright n200 10.75 2.0

# Tie the sources and the cap to the rails
rect metal1 3.04 0 3.27 0.93
rect metal1 3.29 2.86 3.52 $row
rect metal1 6.215 0 6.445 0.93
rect metal1 6.215 2.86 6.445 $row
rect metal1 7.54 0 7.77 0.5
rect metal1 8.83 0 9.06 0.5
rect metal1 9.415 0 9.645 0.5
rect metal1 11.715 4.02 11.945 $row
rect metal1 13.415 4.02 13.645 $row

# Join TEDB: the starved drains, the restoring gate and the cap
rect metal1 5.08 0.93 5.56 2.86
rect metal1 5.56 [expr {$gateY - 0.115}] 6.45 [expr {$gateY + 0.115}]
stack 5.195 $tedbY 3 v
stack 8.3 $padY 3
rect metal3 5.0 [expr {$tedbY - 0.15}] 8.5 [expr {$tedbY + 0.15}]

# Join TED's drains and take it to its line
via1 6.77 1.14 v v
via1 6.77 2.44 v v
rect metal2 6.64 1.14 6.9 $tedY
via2 6.77 $tedY

# Wire the NAND: the series node, then TEBS from both sides onto the line at gateY
rect metal1 9.855 0.5 10.645 0.75
stack 10.97 $gateY 3
rect metal1 12.155 2.3 13.205 2.6
rect metal1 12.55 1.5 12.81 2.6
stack 12.68 $gateY 3

# Draw the NOR: two turned nfets in the nmos row, the series pull-ups stacked above
turned n100T 22.8 [expr {$nmosTop - 0.365}] R
turned n100T 24.6 [expr {$nmosTop - 0.365}] R
turned p400T 24.3 [expr {$pmosBottom + 0.365}] R
turned p400T 24.3 [expr {$pmosBottom + 1.365}] L

# Wire the NOR: VSS below, TEB to the pair's TEB strap, the series node and VDD
rect metal1 22.3 0 23.3 0.88
rect metal1 24.1 0 25.1 0.88
rect metal1 22.3 1.09 23.3 1.77
rect metal1 24.1 1.09 25.1 1.77
rect metal1 18.22 1.47 25.1 1.77
rect metal1 22.3 1.77 22.6 2.28
via1 18.4 1.62 h v
rect metal1 24.0 2.49 24.6 3.28
rect metal1 24.0 3.49 24.6 $row

# Reach the lines: TEST_EN, TED and TEST_EN's input from metal4
riser 4.3 $gateY $enableY
riser 9.75 $padY $tedY
riser 10.75 $padY $enableY
riser 12.05 $gateY $enableY
riser 13.31 $gateY $tedY
riser 23.575 0.985 $enableY v
riser 25.375 0.985 $tedY v
riser 26.62 2.385 $enableY v
riser 21.98 3.385 $tedY v
rect metal3 4.11 [expr {$enableY - 0.15}] 26.81 [expr {$enableY + 0.15}]
rect metal3 6.58 [expr {$tedY - 0.15}] 25.565 [expr {$tedY + 0.15}]
via3 8.775 $enableY

# Plan the rows
# Pair b holds bit b. Each entry: kind, cell or group, first row, last row. Bits 2 to 4 start at
# row 2: a group of one to four slices on the bottom row ran 1 to 3 ps late.
set plan(0) {slice 0 27 27 dummy Q0 28 34 select 0 35 35}
set plan(1) {slice 1 18 18 dummy Q1 19 33 select 1 34 34}
set plan(2) {slice 2 2 2 dummy Q2 3 33 select 2 34 34 enable - 35 35}
set plan(3) {slice 3 2 3 dummy Q3 4 33 select 3 34 34}
set plan(4) {slice 4 2 5 dummy Q4 6 33 select 4 34 34}
set plan(5) {slice 5 0 7 dummy Q5 8 31 select 5 32 32}
set plan(6) {slice 7 0 7 slice 6 8 15 dummy Q6 16 31 select 6 32 32 select 7 33 33}
set plan(7) {slice 11 0 7 slice 10 8 15 slice 9 16 23 slice 8 24 31 select 8 32 32 select 9 33 33 select 10 34 34 select 11 35 35}

# Set where each cell's tail and TSEL strap run above its own rows
array set tailX {11 7.95 10 8.65 9 9.35 8 10.05 7 8.65 6 9.35}
array set selectSlot {11 4.26 10 3.0 9 3.84 7 3.84}
array set selectStubX {32 7.0 33 8.0 34 9.0 35 10.0}
set wakeStrapX 1.9

proc rowY {r y} {
    global row
    if {$r % 2 == 0} { return [expr {$r * $row + $y}] }
    return [expr {($r + 1) * $row - $y}]
}

proc tile {cell p r side} {
    global row pairWidth
    set x [expr {$p * $pairWidth}]
    if {$side eq "N"} {
        set x [expr {$x + $pairWidth}]
        set orient [expr {$r % 2 ? "180" : "h"}]
    } else {
        set orient [expr {$r % 2 ? "v" : "0"}]
    }
    set y [expr {$r % 2 ? ($r + 1) * $row : $r * $row}]
    place $cell $x $y $orient
}

proc sideX {p side x} {
    global pairWidth
    if {$side eq "N"} { return [expr {($p + 1) * $pairWidth - $x}] }
    return [expr {$p * $pairWidth + $x}]
}

proc strap {x y0 y1} { rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 }

# Place the tiles
load nagsteer_swcore
for {set p 0} {$p < $pairs} {incr p} {
    set first $rows
    set lastSwitch -1
    foreach {kind name r0 r1} $plan($p) {
        set first [expr {min($first, $r0)}]
        for {set r $r0} {$r <= $r1} {incr r} {
            set kindAt($p,$r) $kind
            switch $kind {
                slice {
                    tile nagsteer_swcore_slice $p $r P
                    tile nagsteer_swcore_slice $p $r N
                    set lastSwitch [expr {max($lastSwitch, $r)}]
                }
                dummy {
                    tile nagsteer_swcore_dummy $p $r P
                    tile nagsteer_swcore_dummy $p $r N
                }
                select { tile nagsteer_swcore_testselect $p $r P }
                enable { tile nagsteer_swcore_testenable $p $r P }
            }
        }
        set y0 [expr {$r0 * $row + 0.1}]
        set y1 [expr {($r1 + 1) * $row - 0.1}]

        # Join a group's slices on their inner nets
        if {$kind eq "slice" || $kind eq "dummy"} {
            foreach side {P N} {
                foreach net {a an ap} { strap [sideX $p $side $slot($net)] $y0 $y1 }
                if {$kind eq "slice"} {
                    foreach net {gp g} { strap [sideX $p $side $slot($net)] $y0 $y1 }
                }
            }
        }

        # Tie each slice row's two switches to the cell's tail
        if {$kind eq "slice"} {
            set tail [expr {$p * $pairWidth + ([info exists tailX($name)] ? $tailX($name) : 9.0)}]
            for {set r $r0} {$r <= $r1} {incr r} {
                set y [rowY $r $tailBarY]
                rect metal2 [expr {$p * $pairWidth + 7.34}] [expr {$y - 0.185}] [expr {$p * $pairWidth + 10.66}] [expr {$y + 0.185}]
                via2 $tail $y
            }
            set tailAt($name) $tail
            set selectRows($name) [list $r0 $r1]
        }
        if {$kind eq "select"} {
            set selectRow($name) [list $p $r0]
            set firstSelect($p) [expr {[info exists firstSelect($p)] ? min($firstSelect($p), $r0) : $r0}]

            # Tie the row's WAKEB gates to the pair's two WAKEB straps
            set y [rowY $r0 $wakeY]
            rect metal3 [expr {[sideX $p P $wakeStrapX] - 0.19}] [expr {$y - 0.15}] [expr {[sideX $p N $wakeStrapX] + 0.19}] [expr {$y + 0.15}]
            foreach side {P N} { via2 [sideX $p $side $wakeStrapX] $y }
        }

        # Tie a select row's TEB gates to the pair's TEB straps
        if {$kind eq "select"} {
            set y [rowY $r0 $gateY]
            rect metal3 [expr {[sideX $p P $slot(teb)] - 0.19}] [expr {$y - 0.15}] [expr {[sideX $p N $slot(teb)] + 0.19}] [expr {$y + 0.15}]
            foreach side {P N} { via2 [sideX $p $side $slot(teb)] $y }
        }

        # Tie the test-enable tile's TEBS to the TEBS straps of both pairs it covers
        if {$kind eq "enable"} {
            set enableAt [list $p $r0]
            set kindAt([expr {$p + 1}],$r0) enable
            set y [rowY $r0 $gateY]
            rect metal3 [expr {$p * $pairWidth + 0.71}] [expr {$y - 0.15}] [expr {($p + 2) * $pairWidth - 0.71}] [expr {$y + 0.15}]
            foreach q [list $p [expr {$p + 1}]] {
                foreach side {P N} { via2 [sideX $q $side $slot(tebs)] $y }
            }
        }
    }
    set firstRow($p) [expr {$p >= 2 ? 0 : $first}]
    set lastSwitchRow($p) $lastSwitch
}

# Run every tail of a pair to the pair's last switch row
# Equal tails give the cells of bit 6 and of bit 7 the same tail load, and IOUTP and IOUTN the
# same coupling to them.
for {set p 0} {$p < $pairs} {incr p} {
    set tailTop [expr {[rowY $lastSwitchRow($p) $tailBarY] + 0.185}]
    foreach {kind name r0 r1} $plan($p) {
        if {$kind ne "slice"} continue
        rect metal3 [expr {$tailAt($name) - 0.2}] $bottomEdge [expr {$tailAt($name) + 0.2}] $tailTop
    }
}

# Run each cell's TSEL strap from its rows to its test-select row
foreach index [array names selectRows] {
    lassign $selectRows($index) r0 r1
    lassign $selectRow($index) p testRow
    set selectY [rowY $testRow $bottomVia]
    foreach side {P N} {
        set x [sideX $p $side $slot(tsel)]
        if {[info exists selectSlot($index)]} {
            set jogX [sideX $p $side $selectSlot($index)]
            set jogY [expr {($r1 + 1) * $row - 0.3}]
            strap $x [expr {$r0 * $row + 0.1}] [expr {$jogY + 0.13}]
            rect metal2 [expr {min($x, $jogX) - 0.13}] [expr {$jogY - 0.13}] [expr {max($x, $jogX) + 0.13}] [expr {$jogY + 0.13}]
            set x $jogX
            strap $x [expr {$jogY - 0.13}] [expr {$selectY + 0.185}]
        } else {
            strap $x [expr {$r0 * $row + 0.1}] [expr {$selectY + 0.185}]
        }
        via2 $x $selectY
        set outputX [sideX $p $side $tselX]
        rect metal3 [expr {min($x, $outputX) - 0.19}] [expr {$selectY - 0.165}] [expr {max($x, $outputX) + 0.19}] [expr {$selectY + 0.165}]
    }

    # Bring T in from the top edge onto the tile's T track, clear of the TEST_EN line in the
    # test-enable tile's pair
    set stubSlot $selectStubX($testRow)
    if {[lindex $enableAt 0] == $p} { set stubSlot $selectStubX(32) }
    set stubX [expr {$p * $pairWidth + $stubSlot}]
    set stubY [rowY $testRow $selectTrackY]
    via3 $stubX $stubY
    rect metal4 [expr {$stubX - 0.15}] $stubY [expr {$stubX + 0.15}] $topEdge
    set portX($index) $stubX
}

# Fill the free select tracks beside each slice group with VSS lines
# Each TSEL strap that passes a slice couples to its A bar, so without them the cells of bits 6
# and 7 nearest the select rows run late. A group above another ties to the rail two rows up,
# clear of the TSEL jogs at its foot; the others tie to the rail at their foot.
set selectTracks {3.0 3.42 3.84 4.26}
for {set p 2} {$p < $pairs} {incr p} {
    set below {}
    foreach {kind name r0 r1} $plan($p) {
        if {$kind ne "slice"} continue
        set used [list $slot(tsel)]
        foreach j $below { lappend used $selectSlot($j) }
        foreach track $selectTracks {
            if {[lsearch -real $used $track] >= 0} continue
            foreach side {P N} {
                set x [sideX $p $side $track]
                if {[llength $below] == 0} {
                    strap $x [expr {$r0 * $row - 0.18}] [expr {($r1 + 1) * $row - 0.6}]
                    via1 $x [expr {$r0 * $row}] v v
                } else {
                    strap $x [expr {$r0 * $row + 0.1}] [expr {($r1 + 1) * $row - 0.6}]
                    via1 $x [expr {($r0 + 2) * $row}] v v
                }
            }
        }
        lappend below $name
    }
}

# Bring TEST_EN in from the top edge
lassign $enableAt p r
set x [expr {$p * $pairWidth + 8.775}]
rect metal4 [expr {$x - 0.15}] [rowY $r $enableY] [expr {$x + 0.15}] $topEdge

# Draw each pair's global straps, Q buses and output lines
set shields {-1.2 0.44 1.2 0}
set tebLineY [expr {$rows * $row + 0.8}]
set tebsLineY [expr {$rows * $row + 1.9}]
set pdsLineY [expr {$rows * $row + 3.0}]
set wakeLineY [expr {$rows * $row + 4.1}]
for {set p 0} {$p < $pairs} {incr p} {
    set y0 [expr {$firstRow($p) * $row + 0.1}]
    foreach side {P N} {
        strap [sideX $p $side $slot(tebs)] $y0 [expr {$tebsLineY + 0.25}]
        via2 [sideX $p $side $slot(tebs)] $tebsLineY

        # Run TEB from its line down to the pair's first select row
        set x [sideX $p $side $slot(teb)]
        strap $x [expr {[rowY $firstSelect($p) $gateY] - 0.185}] [expr {$tebLineY + 0.185}]
        via2 $x $tebLineY

        # Lift PDS to metal4 at the foot of the select rows, whose tiles need the metal2 over it
        set x [sideX $p $side $slot(pds)]
        set y [rowY $firstSelect($p) [expr {$firstSelect($p) % 2 ? 4.0 : 0.35}]]
        strap $x $y0 [expr {$y + 0.185}]
        via2 $x $y
        via3 $x $y
        rect metal3 [expr {$x - 0.33}] [expr {$y - 0.185}] [expr {$x + 0.33}] [expr {$y + 0.185}]
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pdsLineY
        via3 $x $pdsLineY

        set x [sideX $p $side $wakeStrapX]
        strap $x [expr {[rowY $firstSelect($p) $wakeY] - 0.185}] [expr {$wakeLineY + 0.25}]
        via2 $x $wakeLineY

        set x [sideX $p $side $slot(in)]
        rect metal4 [expr {$x - 0.15}] [expr {$firstRow($p) * $row + 0.3}] [expr {$x + 0.15}] $topEdge

        # Shield the bus on both sides, tied to VSS at its ends
        # Without them each QB bus couples 4 fF to the next bit's Q bus, which at the major carry
        # moves against it on bits 0 to 5 and with it on bit 6, and bit 7's buses couple 3 fF
        # to the output lines.
        # The outer shield meets VSS beside the TEBS strap, through a short metal4 arm.
        foreach {offset arm} $shields {
            set x [sideX $p $side [expr {$slot(in) + $offset}]]
            set tieX [sideX $p $side [expr {$slot(in) + $offset + $arm}]]
            set shieldBottom [expr {$firstRow($p) * $row + 0.3}]
            # Tie it below the rail, clear of the A straps' ends (at -0.3 it loaded row-0 groups)
            if {$firstRow($p) == 0} {
                set shieldBottom -1.15
                rect metal1 [expr {$x - 0.13}] -1.18 [expr {$x + 0.13}] 0
                stack $x -1.0 4 v v
            }
            rect metal4 [expr {$x - 0.15}] $shieldBottom [expr {$x + 0.15}] [expr {$topEdge - 0.6}]
            set tieY [expr {$rows * $row}]
            rect metal4 [expr {min($x, $tieX) - 0.15}] [expr {$tieY - 0.165}] [expr {max($x, $tieX) + 0.15}] [expr {$tieY + 0.165}]
            stack $tieX $tieY 4 v h
        }
        # End each output line 1 um past its drop, at its own trunk's far edge: a line run on
        # under the other trunk adds to its output alone.
        # Drop to the trunk through two cuts: bit 7's line carries 2.56 mA, one via4 is rated 2.49.
        set x [sideX $p $side $ioutX]
        set y [expr {$side eq "P" ? -1.6 : -5.2}]
        rect metal4 [expr {$x - 0.4}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {($lastSwitchRow($p) + 1) * $row - 0.3}]
        rect metal4 [expr {$x - 1.5}] [expr {$y - 0.8}] [expr {$x + 1.5}] [expr {$y + 0.8}]
        via4 $x $y 2
    }
}

# Draw the TEB, TEBS, PDS and WAKEB lines along the top and the output trunks along the bottom
# TEB runs outermost, beside TEBS alone: beside WAKEB, which a weak pull-up holds, its fall at
# test-mode entry coupled 50 fF into WAKEB.
rect metal3 [expr {$slot(teb) - 0.19}] [expr {$tebLineY - 0.25}] [expr {$pairs * $pairWidth}] [expr {$tebLineY + 0.25}]
rect metal3 $leftEdge [expr {$tebsLineY - 0.25}] [expr {$pairs * $pairWidth}] [expr {$tebsLineY + 0.25}]
rect metal3 $leftEdge [expr {$pdsLineY - 0.25}] [expr {$pairs * $pairWidth}] [expr {$pdsLineY + 0.25}]
rect metal3 $leftEdge [expr {$wakeLineY - 0.25}] [expr {$pairs * $pairWidth}] [expr {$wakeLineY + 0.25}]
rect metal5 5.4 -2.6 $rightEdge -0.6
rect metal5 5.4 -6.2 $rightEdge -4.2

# Draw the rails, taps and wells
# Slice rows keep their well off the switches; every other row has one well across the pair.
proc wells {p r} {
    global kindAt pairWidth enableWindow enableAt
    set x [expr {$p * $pairWidth}]
    if {[info exists kindAt($p,$r)] && $kindAt($p,$r) eq "slice"} {
        return [list $x [expr {$x + 6.525}] [expr {$x + 11.475}] [expr {$x + $pairWidth}]]
    }
    if {[info exists kindAt($p,$r)] && $kindAt($p,$r) eq "enable" && [lindex $enableAt 0] == $p} {
        lassign $enableWindow left right
        return [list $x [expr {$x + $left}] [expr {$x + $right}] [expr {$x + $pairWidth}]]
    }
    return [list $x [expr {$x + $pairWidth}]]
}

proc overlap {a b} {
    set out {}
    foreach {a0 a1} $a {
        foreach {b0 b1} $b {
            set lo [expr {max($a0, $b0)}]
            set hi [expr {min($a1, $b1)}]
            if {$hi > $lo} { lappend out $lo $hi }
        }
    }
    return $out
}

proc merge {spans} {
    set out {}
    foreach {a0 a1} [lsort -real -stride 2 $spans] {
        if {[llength $out] && $a0 <= [lindex $out end]} {
            lset out end [expr {max($a1, [lindex $out end])}]
        } else {
            lappend out $a0 $a1
        }
    }
    return $out
}

# Paint each row's wells
for {set r 0} {$r < $rows} {incr r} {
    set spans {}
    for {set p 0} {$p < $pairs} {incr p} { lappend spans {*}[wells $p $r] }
    set wellSpans($r) [merge $spans]
    foreach {x0 x1} $wellSpans($r) {
        if {$r % 2 == 0} {
            rect nwell $x0 [expr {$r * $row + $wellBottom}] $x1 [expr {($r + 1) * $row}]
        } else {
            rect nwell $x0 [expr {$r * $row}] $x1 [expr {($r + 1) * $row - $wellBottom}]
        }
    }
}

# Paint the rails with their taps, VSS on even boundaries, and tie them to the edge straps
set coreRight [expr {$pairs * $pairWidth}]
for {set k 0} {$k <= $rows} {incr k} {
    set y [expr {$k * $row}]
    if {$k % 2 == 0} {
        rect metal1 $leftEdge [expr {$y - 0.2}] $rightEdge [expr {$y + 0.2}]
        rect psubdiff 0 [expr {$y - 0.205}] $coreRight [expr {$y + 0.205}]
        rect psubdiffcont 0.12 [expr {$y - 0.085}] [expr {$coreRight - 0.12}] [expr {$y + 0.085}]
        rect locali 0.04 [expr {$y - 0.085}] [expr {$coreRight - 0.04}] [expr {$y + 0.085}]
        rect mcon 0.12 [expr {$y - 0.085}] [expr {$coreRight - 0.12}] [expr {$y + 0.085}]
        rect via1 -2.65 [expr {$y - 0.13}] -1.75 [expr {$y + 0.13}]
        rect via1 [expr {$rightEdge - 0.95}] [expr {$y - 0.13}] [expr {$rightEdge - 0.05}] [expr {$y + 0.13}]
    } else {
        rect metal1 -1.4 [expr {$y - 0.2}] [expr {$rightEdge - 1.3}] [expr {$y + 0.2}]
        foreach {x0 x1} [overlap $wellSpans([expr {$k - 1}]) $wellSpans($k)] {
            rect nsubdiff [expr {$x0 + 0.18}] [expr {$y - 0.205}] [expr {$x1 - 0.18}] [expr {$y + 0.205}]
            rect nsubdiffcont [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
            rect locali [expr {$x0 + 0.22}] [expr {$y - 0.085}] [expr {$x1 - 0.22}] [expr {$y + 0.085}]
            rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        }
        rect via1 -1.35 [expr {$y - 0.13}] -0.45 [expr {$y + 0.13}]
        rect via1 [expr {$rightEdge - 2.25}] [expr {$y - 0.13}] [expr {$rightEdge - 1.35}] [expr {$y + 0.13}]
    }
}
set railTop [expr {$rows * $row + 0.2}]
rect metal2 $leftEdge -0.2 -1.7 $railTop
rect metal2 -1.4 -0.2 -0.4 $railTop
rect metal2 [expr {$rightEdge - 1.0}] -0.2 $rightEdge $railTop
rect metal2 [expr {$rightEdge - 2.3}] -0.2 [expr {$rightEdge - 1.3}] $railTop

# Label the ports in the schematic's order
proc pin {name layer x0 y0 x1 y1} {
    global portIndex
    incr portIndex
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $portIndex
}
set portIndex 0
pin VDD metal2 -1.4 0 -0.4 1.0
pin VSS metal2 $leftEdge 0 -1.7 1.0
pin PDS metal3 $leftEdge [expr {$pdsLineY - 0.25}] [expr {$leftEdge + 1.0}] [expr {$pdsLineY + 0.25}]
pin WAKEB metal3 $leftEdge [expr {$wakeLineY - 0.25}] [expr {$leftEdge + 1.0}] [expr {$wakeLineY + 0.25}]
set x [expr {2 * $pairWidth + 8.775}]
pin TEST_EN metal4 [expr {$x - 0.15}] [expr {$topEdge - 0.5}] [expr {$x + 0.15}] $topEdge
for {set b 0} {$b < $pairs} {incr b} {
    foreach {name side} [list Q$b P QB$b N] {
        set x [sideX $b $side $slot(in)]
        pin $name metal4 [expr {$x - 0.2}] [expr {$topEdge - 0.5}] [expr {$x + 0.2}] $topEdge
    }
}
for {set k 0} {$k < 12} {incr k} {
    set x $portX($k)
    pin T$k metal4 [expr {$x - 0.15}] [expr {$topEdge - 0.5}] [expr {$x + 0.15}] $topEdge
}
for {set k 0} {$k < 12} {incr k} {
    set x $tailAt($k)
    pin C$k metal3 [expr {$x - 0.2}] $bottomEdge [expr {$x + 0.2}] [expr {$bottomEdge + 0.5}]
}
pin IOUTP metal5 [expr {$rightEdge - 1.0}] -2.6 $rightEdge -0.6
pin IOUTN metal5 [expr {$rightEdge - 1.0}] -6.2 $rightEdge -4.2

# Save every cell
cellname delete (UNNAMED)
select top cell
writeall force
quit -noprompt
