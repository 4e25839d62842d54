# HELPERS
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of half-width h through the points x1 y1 x2 y2 ...
proc wire {layer h args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc square {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

proc via {x y args} {
    foreach cut $args {
        switch $cut {
            mcon { square locali $x $y 0.085; square metal1 $x $y 0.145; square viali $x $y 0.085 }
            v1 { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square m2contact $x $y 0.13 }
            v2 { square metal2 $x $y 0.19; square metal3 $x $y 0.19; square m3contact $x $y 0.14 }
            v3 { square metal3 $x $y 0.25; square metal4 $x $y 0.2; square via3 $x $y 0.16 }
        }
    }
}

# Places a device with its guard ring's lower-left corner at x y, keeping its ring box, the centre
# of its fingers and their pitch. Dropping the gate contacts on one side shortens the ring and moves
# the fingers off its centre by the difference.
proc device {name model x y args} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args guard 1
    lassign [instance list abutment $name] x1 y1 x2 y2
    set p [dict merge {topc 1 botc 1} [dict create {*}$args]]
    set w [dict get $p w]
    set l [dict get $p l]
    set nf [dict get $p nf]
    set margin [expr {[string match *nvt $model] ? 0.965 : ([string match p* $model] ? 0.83 : 0.785)}]
    set shift [expr {$w / 2.0 + $margin - ($y2 - $y1) / 2.0}]
    set shift [expr {[dict get $p topc] ? ([dict get $p botc] ? 0 : -$shift) : $shift}]
    array set dev [list $name,x1 $x1 $name,y1 $y1 $name,x2 $x2 $name,y2 $y2 $name,w $w $name,nf $nf]
    set dev($name,cx) [expr {($x1 + $x2) / 2.0}]
    set dev($name,cy) [expr {($y1 + $y2) / 2.0 + $shift}]
    set dev($name,pitch) [expr {$l >= 0.5 ? $l + 0.29 : ($nf > 1 ? 0.48 : 0.44)}]
    set dev($name,gate) [expr {[string match p* $model] ? 0.32 : 0.275}]
}

# x of diffusion stripe i, counted from the left
proc sd {name i} {
    global dev
    expr {$dev($name,cx) + ($i - $dev($name,nf) / 2.0) * $dev($name,pitch)}
}

# y of the top (side 1) or bottom (side -1) gate contacts
proc gate {name side} {
    global dev
    expr {$dev($name,cy) + $side * ($dev($name,w) / 2.0 + $dev($name,gate))}
}

# x of a finger's middle, next to the device centre
proc gx {name} {
    global dev
    expr {$dev($name,cx) - ($dev($name,nf) % 2 ? 0 : $dev($name,pitch) / 2.0)}
}

# Joins the gate contacts of every finger on one side.
proc gatebar {name side} {
    global dev
    set y [gate $name $side]
    rect metal1 [expr {[sd $name 0] + 0.2}] [expr {$y - 0.115}] [expr {[sd $name $dev($name,nf)] - 0.2}] [expr {$y + 0.115}]
}

# Vias on the even (parity 0) or odd (parity 1) stripes at height y, joined by metal2.
proc stripes {name parity y} {
    global dev
    set xs {}
    for {set i $parity} {$i <= $dev($name,nf)} {incr i 2} {
        via [sd $name $i] $y v1
        lappend xs [sd $name $i]
    }
    wire metal2 0.13 [lindex $xs 0] $y [lindex $xs end] $y
}

# Places poly resistor strips with their guard ring's lower-left corner at x y.
proc resistor {name x y w l nx} {
    global res
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l nx $nx wmax 20 guard 1
    lassign [instance list abutment $name] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    array set res [list $name,x1 $x1 $name,y1 $y1 $name,x2 $x2 $name,y2 $y2]
    set res($name,x0) [expr {$x1 + 0.565 + $w / 2.0}]
    set res($name,pitch) [expr {$w + 0.48}]
    set res($name,top) [expr {$cy + $l / 2.0 + 1.0}]
    set res($name,bottom) [expr {$cy - $l / 2.0 - 1.0}]
}

proc strip {name i} {
    global res
    expr {$res($name,x0) + $i * $res($name,pitch)}
}

# Joins the heads of strips i and j at the top or bottom.
proc jumper {name i j end} {
    global res
    wire metal1 0.12 [strip $name $i] $res($name,$end) [strip $name $j] $res($name,$end)
}

proc pin {name layer x y} {
    square $layer $x $y 0.15
    label $name c $layer
    port make
}

# Paths are relative to the project root, which make runs this from.
file mkdir build/layout
cd build/layout
file delete -force julbar_tune.mag
drc off
snap internal
units microns
load julbar_tune -force

# R1 AND R4
# Nine equal strips, R1 in the middle and R4 as the eight around it, so R4 is exactly R1/8 and both
# see the same neighbours. The bottom heads go to VSS, the top heads to SU and BS.
resistor XR14 0 0 1 84.6 9
set top14 $res(XR14,top)
set bot14 $res(XR14,bottom)
wire metal1 0.3 [strip XR14 0] $bot14 [strip XR14 8] $bot14
foreach i {0 1 2 3 5 6 7 8} { via [strip XR14 $i] [expr {$top14 + 0.4}] v1 }
via [strip XR14 4] [expr {$top14 - 0.4}] v1
wire metal2 0.13 [strip XR14 0] [expr {$top14 + 0.4}] [strip XR14 8] [expr {$top14 + 0.4}]

# R3 AND R6
# Forty strips of 0.35/40 um joined in series by metal1: R6 is strips 0 to 14, from SLEEP_B at the
# bottom of strip 0 to DELAY at the top of strip 14, and R3 is strips 15 to 39, from PT at the bottom
# of strip 15 to PTF at the top of strip 39. C3 is drawn over them.
resistor XR36 15.5 0 0.35 40 40
for {set i 0} {$i < 14} {incr i 2} {
    jumper XR36 $i [expr {$i + 1}] top
    jumper XR36 [expr {$i + 1}] [expr {$i + 2}] bottom
}
for {set i 15} {$i < 39} {incr i 2} {
    jumper XR36 $i [expr {$i + 1}] top
    jumper XR36 [expr {$i + 1}] [expr {$i + 2}] bottom
}

# NATIVE PAIR AND REFERENCE
# M2 stands between the two halves of its 8x replica M7, and M27/M28 are split into two-finger halves
# in the order M27 M28 M28 M27, so each pair shares one centroid. Every half has the same ring.
# The rings stand 0.6 um apart because abutted natives break the tip implant spacing (hvntm.2).
set ye 50
set x 15
foreach {name nf contact} {XM7A 4 botc XM2 1 botc XM7B 4 botc XM27A 2 topc XM28A 2 botc XM28B 2 botc XM27B 2 topc} {
    device $name nfet_03v3_nvt $x $ye w 20 l 0.9 nf $nf $contact 0
    set x [expr {$dev($name,x2) + 0.6}]
}
set ce $dev(XM2,cy)
array set track [list BS0 8.0 SU0 7.2 DA 6.4 PT 2.4 BOOST 1.6 FOLD 0.8 SB -4.0 SA -4.8]
foreach {name source drain} {XM7A BS0 BOOST XM2 SU0 PT XM7B BS0 BOOST XM27A SA DA XM28A SB FOLD XM28B SB FOLD XM27B SA DA} {
    for {set i 0} {$i <= $dev($name,nf)} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        via [sd $name $i] [expr {$ce + $track($net)}] v1
    }
}
# IB_TUNE on top and VTUNE below, in metal2 over the devices whose gates they skip
foreach name {XM7A XM2 XM7B XM28A XM28B} {
    gatebar $name 1
    via [gx $name] [gate $name 1] v1
}
wire metal2 0.13 [gx XM7A] [gate XM7A 1] [gx XM28B] [gate XM28B 1]
foreach name {XM27A XM27B} {
    gatebar $name -1
    via [gx $name] [gate $name -1] v1
}
wire metal2 0.13 [gx XM27A] [gate XM27A -1] [gx XM27B] [gate XM27B -1]

# MIRROR ARRAY
# M4 (A), M22 (X), M34 (U), M29 (F) and M9 (B) are two-finger units of 5/2 um in a 4 x 9 array whose
# pattern is point-symmetric, so every device has its centroid at the array centre. Each unit sits
# in the same guard ring, which stands in for dummies. Rows carry metal2 tracks, one per net. M34
# lives in the outer rows only, where its nets take the tracks of NX and SPX.
set xd 52.0
set ytopd 100.0
set pattern {
    {B F U B F B U F B}
    {B B F A F X F B B}
    {B B F X F A F B B}
    {B F U B F B U F B}
}
array set unit {A {PT PT SP4} X {PTF NX SPX} U {PTF IB_BASE SPU} F {PTF FOLD SPF} B {BOOST BOOST SPB}}
array set mtrack {PTF 2.2 PT 1.65 BOOST 1.1 NX 0.55 IB_BASE 0.55 FOLD 0 SPX -0.55 SPU -0.55 SP4 -1.1 SPB -1.65 SPF -2.2}
array set count {A 0 X 0 U 0 F 0 B 0}
set row 0
foreach line $pattern {
    set col 0
    foreach kind $line {
        set name [dict get {A XM4 X XM22 U XM34 F XM29 B XM9} $kind]_[incr count($kind)]
        device $name pfet_01v8_lvt [expr {$xd + $col * 5.72}] [expr {$ytopd - ($row + 1) * 6.66}] w 5 l 2 nf 2
        lassign $unit($kind) g d s
        set ry $dev($name,cy)
        set ux $dev($name,cx)
        via [sd $name 0] [expr {$ry + $mtrack($s)}] v1
        via [sd $name 2] [expr {$ry + $mtrack($s)}] v1
        via $ux [expr {$ry + $mtrack($d)}] v1
        gatebar $name 1
        if {$g eq $d} {
            rect metal1 [expr {$ux - 0.115}] [expr {$ry + 2.4}] [expr {$ux + 0.115}] [expr {$ry + 2.8}]
        } else {
            wire metal1 0.1 [expr {$ux - 1.145}] [gate $name 1] [expr {$ux - 1.145}] [expr {$ry + $mtrack($g)}]
            via [expr {$ux - 1.145}] [expr {$ry + $mtrack($g)}] v1
        }
        incr col
    }
    set rowy($row) $ry
    incr row
}
set xdr [expr {$xd + 9 * 5.72}]
foreach row {0 1 2 3} {
    set nets [expr {$row == 1 || $row == 2 ? {PTF PT BOOST NX FOLD SPX SP4 SPB SPF} : {PTF BOOST IB_BASE FOLD SPU SPB SPF}}]
    foreach net $nets {
        set y [expr {$rowy($row) + $mtrack($net)}]
        wire metal2 0.13 [expr {$xd - 0.3}] $y [expr {$xdr + 0.3}] $y
    }
}

# DEGENERATION RESISTORS
# R2, R5, R7, R12 and R10 are unit strips of 2/46 um (1, 8, 1, 2 and 6 of them), interleaved with
# the same centroid. Their bottom heads go to VDD, the top heads to the mirror sources.
set rpattern {B F B U F B F B A X B F B F U B F B}
resistor XRD 52 20.5 2 46 18
set rtrack [dict create SPF -0.85 SPB -0.38 SP4 0.09 SPX 0.56 SPU 1.03]
set topd $res(XRD,top)
foreach kind $rpattern i [lsearch -all $rpattern *] {
    set net [dict get {A SP4 X SPX U SPU F SPF B SPB} $kind]
    via [strip XRD $i] [expr {$topd + [dict get $rtrack $net]}] v1
}
dict for {net dy} $rtrack {
    wire metal2 0.13 [strip XRD 0] [expr {$topd + $dy}] [strip XRD 17] [expr {$topd + $dy}]
}
wire metal1 0.3 [strip XRD 0] $res(XRD,bottom) [strip XRD 17] $res(XRD,bottom)

# Mirror sources drop straight onto the strip heads.
foreach net {SPF SPB SPU SP4 SPX} x {54.4 55.2 56.1 57.0 57.8} {
    set yh [expr {$topd + [dict get $rtrack $net]}]
    set rows [dict get {SPF {0 1 2 3} SPB {0 1 2 3} SPU {0 3} SP4 {1 2} SPX {1 2}} $net]
    set ytop [expr {$rowy([lindex $rows 0]) + $mtrack($net)}]
    wire metal3 0.15 $x $yh $x $ytop
    via $x $yh v2
    foreach row $rows { via $x [expr {$rowy($row) + $mtrack($net)}] v2 }
}

# C1
# C1 lies over the degeneration strips, its VDD plate below and PTF on top.
box [um 50.5] [um 22.5] [um 50.5] [um 22.5]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 45 l 45 wmax 50 lmax 50

# E TRACKS
# metal2 over the natives, each running out to the line that takes its net on
set yb0 [expr {$ce + $track(BS0)}]
set ysu0 [expr {$ce + $track(SU0)}]
set yda [expr {$ce + $track(DA)}]
set ypt [expr {$ce + $track(PT)}]
set ybo [expr {$ce + $track(BOOST)}]
set yfo [expr {$ce + $track(FOLD)}]
set ysb [expr {$ce + $track(SB)}]
set ysa [expr {$ce + $track(SA)}]
wire metal2 0.13 14.2 $yb0 [sd XM7B 4] $yb0
wire metal2 0.13 15.0 $ysu0 [sd XM2 0] $ysu0
wire metal2 0.13 [sd XM27A 1] $yda [sd XM27B 1] $yda
wire metal2 0.13 [sd XM2 1] $ypt 45.4 $ypt
wire metal2 0.13 [sd XM7A 1] $ybo 46.2 $ybo
wire metal2 0.13 [sd XM28A 1] $yfo 47.0 $yfo
wire metal2 0.13 [sd XM28A 0] $ysb 100.185 $ysb
wire metal2 0.13 [sd XM27A 0] $ysa 98.22 $ysa

# LINES
# metal3 verticals, with a metal2 crossing where a net is taken off
proc line {x args} {
    set ys [lsort -real $args]
    wire metal3 0.15 $x [lindex $ys 0] $x [lindex $ys end]
    foreach y $ys { via $x $y v2 }
}
line 45.4 [expr {$res(XR36,bottom) + 0.6}] $ypt [expr {$rowy(1) + $mtrack(PT)}] [expr {$rowy(2) + $mtrack(PT)}] 96.0
line 46.2 $ybo 95.0 [expr {$rowy(0) + $mtrack(BOOST)}] [expr {$rowy(1) + $mtrack(BOOST)}] [expr {$rowy(2) + $mtrack(BOOST)}] [expr {$rowy(3) + $mtrack(BOOST)}]
line 47.0 $yfo [expr {$rowy(0) + $mtrack(FOLD)}] [expr {$rowy(1) + $mtrack(FOLD)}] [expr {$rowy(2) + $mtrack(FOLD)}] [expr {$rowy(3) + $mtrack(FOLD)}]
line 47.8 [expr {$res(XR36,top) - 0.4}] 58.3 94.0 [expr {$rowy(0) + $mtrack(PTF)}] [expr {$rowy(1) + $mtrack(PTF)}] [expr {$rowy(2) + $mtrack(PTF)}] [expr {$rowy(3) + $mtrack(PTF)}]
foreach {net x} {PT 45.4 BOOST 46.2 FOLD 47.0 PTF 47.8} {
    foreach row {0 1 2 3} {
        if {$net eq "PT" && ($row == 0 || $row == 3)} continue
        set y [expr {$rowy($row) + $mtrack($net)}]
        wire metal2 0.13 $x $y $xd $y
    }
}
line 104.12 4.4 [expr {$rowy(1) + $mtrack(NX)}] [expr {$rowy(2) + $mtrack(NX)}]
line 104.92 8.33 [expr {$rowy(0) + $mtrack(FOLD)}] [expr {$rowy(1) + $mtrack(FOLD)}] [expr {$rowy(2) + $mtrack(FOLD)}] [expr {$rowy(3) + $mtrack(FOLD)}]
line 105.72 [expr {$rowy(0) + $mtrack(IB_BASE)}] [expr {$rowy(3) + $mtrack(IB_BASE)}]
foreach {net x} {NX 104.12 FOLD 104.92 IB_BASE 105.72} {
    foreach row {0 1 2 3} {
        if {$net eq "NX" && ($row == 0 || $row == 3)} continue
        if {$net eq "IB_BASE" && ($row == 1 || $row == 2)} continue
        set y [expr {$rowy($row) + $mtrack($net)}]
        wire metal2 0.13 $xdr $y $x $y
    }
}

# PTF FROM R3 AND C1
via [strip XR36 39] [expr {$res(XR36,top) - 0.4}] v1
wire metal2 0.13 47.8 [expr {$res(XR36,top) - 0.4}] [strip XR36 39] [expr {$res(XR36,top) - 0.4}]
rect metal4 47.6 58.0 51.5 58.6
via 47.8 58.3 v3

# VTUNE AND IB_TUNE
set yvt [gate XM27A -1]
wire metal2 0.13 [gx XM27B] $yvt 49.0 $yvt
line 49.0 $yvt
wire metal3 0.15 49.0 -0.6 49.0 $yvt
set yib [gate XM7A 1]
wire metal2 0.13 16.2 $yib [gx XM7A] $yib

# TOP LEFT
# M1 (the IB_TUNE diode), the DA switch, the fast-settle gate and the sleep pull-ups
device XM1 nfet_01v8 15.5 73.9 w 6 l 3 nf 4
stripes XM1 0 [expr {$dev(XM1,cy) - 1.5}]
stripes XM1 1 [expr {$dev(XM1,cy) + 1.5}]
gatebar XM1 1
via [gx XM1] [gate XM1 1] v1
wire metal2 0.13 [gx XM1] [gate XM1 1] [gx XM1] [expr {$dev(XM1,cy) + 1.5}]

# IB_TUNE climbs left of C2 to the drain bar of M1, then on to the top edge
set yib_m1 [expr {$dev(XM1,cy) + 1.5}]
line 16.2 $yib $yib_m1
wire metal2 0.13 16.2 $yib_m1 [sd XM1 1] $yib_m1
line 21.005 $yib_m1
wire metal3 0.15 21.005 $yib_m1 21.005 100.6

device XM26 pfet_01v8 16.0 83.0 w 5 l 0.5 nf 4
device XM11 pfet_01v8 20.3 83.0 w 5 l 0.5 nf 4
device XM5 pfet_01v8 25.2 83.0 w 0.42 l 0.5 nf 1
device XM6 pfet_01v8 27.13 83.0 w 0.42 l 0.5 nf 1
device XM12 pfet_01v8 29.06 83.0 w 0.42 l 0.5 nf 1
rect nwell 15.735 82.735 31.255 89.925
device XM10 nfet_01v8_lvt 32.5 83.0 w 5 l 0.5 nf 2 botc 0
foreach name {XM26 XM11} {
    stripes $name 0 [expr {$dev($name,cy) - 1.0}]
    stripes $name 1 [expr {$dev($name,cy) + 1.0}]
    gatebar $name 1
    via [gx $name] [gate $name 1] v1
}
stripes XM10 0 [expr {$dev(XM10,cy) - 1.0}]
via [sd XM10 1] [expr {$dev(XM10,cy) + 1.0}] v1
gatebar XM10 1
via [gx XM10] [gate XM10 1] v1

# pull-ups: VDD on the left stripe, gates on SLEEP_B
foreach name {XM5 XM6 XM12} {
    via $dev($name,cx) [gate $name 1] v1
    via [sd $name 1] $dev($name,cy) v1 v2
    via [sd $name 0] $dev($name,cy) v1 v2
}
set ysb_pull [gate XM5 1]
wire metal2 0.13 13.4 $ysb_pull $dev(XM12,cx) $ysb_pull

# DA from the pair to M26
line 44.2 $yda 82.3
wire metal2 0.13 [sd XM26 3] 82.3 44.2 82.3
line [sd XM26 3] 82.3 [expr {$dev(XM26,cy) + 1.0}]

# buses to the lines, clear of the mirror tracks
set ybus_ptf 94.0
set ybus_boost 95.0
set ybus_pt 96.0
line [sd XM11 2] [expr {$dev(XM11,cy) - 1.0}] $ybus_ptf
line [sd XM6 1] $dev(XM6,cy) $ybus_ptf
line [sd XM10 2] [expr {$dev(XM10,cy) - 1.0}] $ybus_ptf
wire metal2 0.13 [sd XM11 2] $ybus_ptf 47.8 $ybus_ptf
line [sd XM11 3] [expr {$dev(XM11,cy) + 1.0}] $ybus_boost
line [sd XM12 1] $dev(XM12,cy) $ybus_boost
line [sd XM10 1] [expr {$dev(XM10,cy) + 1.0}] $ybus_boost
wire metal2 0.13 [sd XM11 3] $ybus_boost 46.2 $ybus_boost
line [sd XM5 1] $dev(XM5,cy) $ybus_pt
wire metal2 0.13 [sd XM5 1] $ybus_pt 45.4 $ybus_pt

# M8 AND M3
# The replica switch and the unit switch stand on the heads of R4 and R1.
device XM8 nfet_01v8 0.5 92.5 w 4 l 0.15 nf 4
device XM3 nfet_01v8 4.4 92.5 w 2 l 0.15 nf 1 botc 0
set ybs [expr {$top14 + 0.4}]
set ysu [expr {$top14 - 0.4}]
stripes XM8 0 [expr {$dev(XM8,cy) - 1.0}]
stripes XM8 1 [expr {$dev(XM8,cy) + 1.0}]
line [sd XM8 2] $ybs [expr {$dev(XM8,cy) - 1.0}]
wire metal2 0.13 [sd XM8 3] [expr {$dev(XM8,cy) + 1.0}] 14.2 [expr {$dev(XM8,cy) + 1.0}]

# Below 0.5 um the fingers take their gate contacts on alternate sides, so both bars are joined on the left.
set ytop [gate XM8 1]
set ybot [gate XM8 -1]
rect metal1 0.56 [expr {$ytop - 0.115}] [expr {[sd XM8 4] - 0.2}] [expr {$ytop + 0.115}]
rect metal1 0.56 [expr {$ybot - 0.115}] [expr {[sd XM8 4] - 0.2}] [expr {$ybot + 0.115}]
rect metal1 0.56 [expr {$ybot - 0.115}] 0.73 [expr {$ytop + 0.115}]
set yfast_m8 [expr {$ytop + 0.1}]
via [expr {$dev(XM8,cx) + 0.24}] $yfast_m8 v1
wire metal2 0.13 [expr {$dev(XM8,cx) + 0.24}] $yfast_m8 11.8 $yfast_m8

via [sd XM3 1] $dev(XM3,cy) v1
wire metal2 0.13 [sd XM3 1] $dev(XM3,cy) 15.0 $dev(XM3,cy)
set ym3s [expr {$dev(XM3,cy) - 0.7}]
via [sd XM3 0] $ym3s v1
line [sd XM3 0] $ysu $ym3s
wire metal2 0.13 [sd XM3 0] $ysu [strip XR14 4] $ysu
set ym3g [expr {[gate XM3 1] + 0.12}]
via $dev(XM3,cx) $ym3g v1
wire metal2 0.13 $dev(XM3,cx) $ym3g 13.4 $ym3g

# both rings to the VSS spine
set yring [expr {$dev(XM8,y1)}]
rect metal1 0.3 [expr {$yring - 0.145}] 4.75 [expr {$yring + 0.145}]
via $dev(XM8,cx) $yring mcon
via 4.6 $yring mcon
via 0.45 $yring v1 v2

# LEFT LINES
# SLEEP, FAST, FAST_B, SLEEP_B, BS0 and SU0 climb between R1/R4 and the natives, VSS on the far left.
set ysleep_b [expr {$res(XR36,bottom) - 0.4}]
line 0.4 -0.3 $yring
line 11.0 5.4 [gate XM26 1]
wire metal3 0.15 11.0 -0.6 11.0 5.4
wire metal2 0.13 11.0 [gate XM26 1] [gx XM26] [gate XM26 1]
line 11.8 3.8 91.0 $yfast_m8
line 12.6 4.6 90.2
wire metal2 0.13 12.6 90.2 [gx XM11] 90.2 [gx XM11] [gate XM11 1]
line 13.4 $ysleep_b $ysb_pull $ym3g
wire metal3 0.15 13.4 -0.6 13.4 $ysleep_b
line 14.2 $yb0 [expr {$dev(XM8,cy) + 1.0}]
line 15.0 $ysu0 $dev(XM3,cy)

# R3 AND R6 TERMINALS
via [strip XR36 0] $ysleep_b v1
wire metal2 0.13 13.4 $ysleep_b [strip XR36 0] $ysleep_b
set ypt_r3 [expr {$res(XR36,bottom) + 0.6}]
via [strip XR36 15] $ypt_r3 v1
wire metal2 0.13 [strip XR36 15] $ypt_r3 45.4 $ypt_r3
set ydl [expr {$res(XR36,top) - 0.4}]
via [strip XR36 14] $ydl v1

# C2 AND C3
# C2 (DELAY) lies over the natives and C3 (VC) over R3/R6, each with its top plate taken off on metal4
# at least 1.34 um from its MIM edge (capm.11). No other metal3 comes within 1.34 um of the square
# 17.9 to 42 um by 51.8 to 75.8 um, so C2 can grow up to 24 x 24 um by changing its size here alone.
set c2 16
box [um 17.7] [um 51.6] [um 17.7] [um 51.6]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC2 w $c2 l $c2
box [um 17.0] [um 22.0] [um 17.0] [um 22.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC3 w 22 l 22
set xdl [strip XR36 14]
wire metal2 0.13 $xdl 19.8 $xdl 49.6
via $xdl 49.6 v2 v3
rect metal4 [expr {$xdl - 0.2}] 49.4 [expr {$xdl + 0.2}] 52.4

via 30.0 20.6 v2 v3
rect metal4 29.8 20.4 30.2 22.6
wire metal2 0.13 30.0 20.6 86.0 20.6

# C2 bottom plate to the VSS bar over the natives, in the plate margin right of the MIM
set xc2 [expr {17.7 + $c2 + 0.82}]
wire metal3 0.15 $xc2 [expr {51.6 + $c2}] $xc2 71.62
via $xc2 71.62 v1 v2

# C3 bottom plate to C1
via 40.7 25.0 v2
rect metal3 49.9 24.6 50.7 25.4
via 50.15 25.0 v2
wire metal2 0.13 40.7 25.0 50.15 25.0

# VSS OVER THE NATIVES
set ytopE $dev(XM7A,y2)
rect metal1 0.3 [expr {$ytopE - 0.145}] $dev(XM27B,x2) [expr {$ytopE + 0.145}]
foreach name {XM7A XM2 XM7B XM27A XM28A XM28B XM27B} { via $dev($name,cx) $ytopE mcon }
via 13.97 $ytopE mcon
via 0.45 $ytopE v1 v2
rect metal1 15.615 $ytopE 15.955 $dev(XM1,y1)
via 15.785 $dev(XM1,y1) mcon
wire metal2 0.13 0.4 [expr {$dev(XM1,cy) - 1.5}] 32.6 [expr {$dev(XM1,cy) - 1.5}]
via 0.4 [expr {$dev(XM1,cy) - 1.5}] v2
wire metal2 0.13 32.6 [expr {$dev(XM1,cy) - 1.5}] 32.6 77.6
line 32.6 77.6 $dev(XM10,y1)
via 32.6 $dev(XM10,y1) mcon v1

# TAIL
# M25, M23 and M32 share their rings and the NX gate bar; M24, M31 and M35 are the sleep clamps.
device XM25 nfet_01v8 52.5 0.3 w 2 l 2 nf 7
device XM23 nfet_01v8 $dev(XM25,x2) 0.3 w 2 l 2 nf 2
device XM32 nfet_01v8 $dev(XM23,x2) 0.3 w 2 l 2 nf 2
device XM24 nfet_01v8 82.0 0.3 w 0.42 l 0.15 nf 1 botc 0
device XM31 nfet_01v8 $dev(XM24,x2) 0.3 w 0.42 l 0.15 nf 1 botc 0
device XM35 nfet_01v8 [expr {$dev(XM31,x2) + 0.6}] 0.3 w 0.42 l 0.15 nf 1 botc 0
set ynx [gate XM25 1]
rect metal1 [expr {[sd XM25 0] + 0.2}] [expr {$ynx - 0.115}] [expr {[sd XM32 2] - 0.2}] [expr {$ynx + 0.115}]
rect metal1 [expr {$dev(XM23,cx) - 0.115}] [expr {$dev(XM23,cy) + 0.9}] [expr {$dev(XM23,cx) + 0.115}] $ynx
foreach name {XM25 XM23 XM32} {
    stripes $name 0 [expr {$dev($name,cy) - 0.5}]
    via [sd $name 0] -0.3 v1
    wire metal2 0.13 [sd $name 0] -0.3 [sd $name 0] [expr {$dev($name,cy) - 0.5}]
}
stripes XM25 1 [expr {$dev(XM25,cy) + 0.5}]
via [sd XM32 1] [expr {$dev(XM32,cy) + 0.5}] v1
via [gx XM32] $ynx v1
wire metal2 0.13 [gx XM32] $ynx [gx XM32] 4.4 104.12 4.4

proc ear {name} {
    global dev
    rect metal1 $dev($name,x1) [expr {$dev($name,cy) - 0.145}] [sd $name 0] [expr {$dev($name,cy) + 0.145}]
    via $dev($name,x1) $dev($name,cy) mcon
}
# M24 drains NX, M31 FOLD and M35 IB_BASE, with their sources by their rings and the gates on one bar
ear XM24
ear XM31
ear XM35
via [sd XM24 1] $dev(XM24,cy) v1
wire metal2 0.13 [sd XM24 1] $dev(XM24,cy) [sd XM24 1] 4.4
rect metal1 [expr {$dev(XM24,cx) - 0.085}] [expr {[gate XM24 1] - 0.115}] [expr {$dev(XM35,cx) + 0.085}] [expr {[gate XM24 1] + 0.115}]
set xfold [expr {[sd XM31 1] + 0.36}]
rect metal1 [sd XM31 1] [expr {$dev(XM31,cy) - 0.16}] $xfold [expr {$dev(XM31,cy) + 0.16}]
via $xfold $dev(XM31,cy) v1
line $xfold $dev(XM31,cy) 8.33
set xclamp [expr {($dev(XM24,cx) + $dev(XM31,cx)) / 2.0}]
via $xclamp [expr {[gate XM24 1] + 0.12}] v1

# IB_BASE leaves on the right edge and climbs to the outer rows of the mirror array.
set yibb $dev(XM35,cy)
via [sd XM35 1] $yibb v1
wire metal2 0.13 [sd XM35 1] $yibb 107.02 $yibb
line 105.72 $yibb [expr {$rowy(3) + $mtrack(IB_BASE)}]

# SA and VC from the tail
# SA climbs on metal4 over the timer tracks.
via [sd XM25 7] [expr {$dev(XM25,cy) + 0.5}] v2 v3
via 98.22 19.3 v2 v3
wire metal4 0.2 [sd XM25 7] [expr {$dev(XM25,cy) + 0.5}] [sd XM25 7] 19.3 98.22 19.3
wire metal2 0.13 98.22 19.3 98.22 $ysa
line [sd XM32 1] [expr {$dev(XM32,cy) + 0.5}] 12.15

# FAST-SETTLE TIMER
# Sources go to their rings, drains and gates rise in metal2 to metal3 tracks above.
array set ttrack {FAST0 10.6 DELAY 11.4 FA 12.2 FAST_B 13.0 SLEEP 13.8 FAST 14.6}
set xn 53.0
foreach {name l} {XM13 0.15 XM17 0.15 XM19 0.15 XM16 0.5} {
    device $name nfet_01v8 $xn 6.0 w 0.42 l $l nf 1 botc 0
    set xn $dev($name,x2)
}
device XM21 nfet_01v8 [expr {$xn + 0.6}] 6.0 w 0.84 l 0.15 nf 1 botc 0
rect metal1 [expr {$xn - 0.1}] [expr {6.0 - 0.145}] [expr {$dev(XM21,x1) + 0.1}] [expr {6.0 + 0.145}]
via $xn 6.0 mcon
via $dev(XM21,x1) 6.0 mcon
set xp 63.5
foreach {name w} {XM14 0.84 XM15 0.84 XM18 0.84 XM20 1.68} {
    device $name pfet_01v8 $xp 6.0 w $w l 0.5 nf 1 botc 0
    set xp [expr {$dev($name,x2) + 0.6}]
}
rect nwell 63.235 5.735 [expr {$dev(XM20,x2) + 0.265}] [expr {$dev(XM20,y2) + 0.265}]
# The sources are tied through the rings, so every ring is strapped to the others in metal.
rect metal1 $dev(XM14,x1) [expr {6.0 - 0.145}] $dev(XM20,x2) [expr {6.0 + 0.145}]
foreach name {XM14 XM15 XM18 XM20} { via $dev($name,cx) 6.0 mcon }

foreach {name g s d} {XM13 SLEEP VSS DELAY XM17 SLEEP VSS FAST0 XM19 FAST0 VSS FAST_B XM16 DELAY VSS FAST0 XM21 FAST_B VSS FAST
                      XM14 SLEEP VDD FA XM15 DELAY FA FAST0 XM18 FAST0 VDD FAST_B XM20 FAST_B VDD FAST} {
    set off [expr {$dev($name,pitch) / 2.0 + 0.3}]
    if {$s eq "VSS" || $s eq "VDD"} {
        ear $name
    } else {
        set xs [expr {[sd $name 0] - $off + 0.1}]
        via [sd $name 0] $dev($name,cy) v1
        wire metal2 0.16 [sd $name 0] $dev($name,cy) $xs $dev($name,cy) $xs $ttrack($s)
        via $xs $ttrack($s) v2
    }
    set yg [expr {[gate $name 1] + 0.12}]
    via $dev($name,cx) $yg v1
    wire metal2 0.16 $dev($name,cx) $yg $dev($name,cx) $ttrack($g)
    via $dev($name,cx) $ttrack($g) v2
    set xe [expr {[sd $name 1] + $off - 0.1}]
    via [sd $name 1] $dev($name,cy) v1
    wire metal2 0.16 [sd $name 1] $dev($name,cy) $xe $dev($name,cy) $xe $ttrack($d)
    via $xe $ttrack($d) v2
}
foreach {net x1 x2} {FAST0 53.5 71.5 DELAY 53.5 71.5 FA 63.5 71.5 FAST_B 53.5 74.8 SLEEP 53.5 83.58 FAST 53.5 75.6} {
    wire metal3 0.19 $x1 $ttrack($net) $x2 $ttrack($net)
}

# the timer's nets to the rest of the block
wire metal2 0.13 11.0 5.4 74.0 5.4 74.0 $ttrack(SLEEP)
wire metal2 0.13 12.6 4.6 74.8 4.6 74.8 $ttrack(FAST_B)
wire metal2 0.13 11.8 3.8 75.6 3.8 75.6 $ttrack(FAST)
wire metal2 0.13 62.7 19.8 62.7 $ttrack(DELAY)
foreach {x net} {74.0 SLEEP 74.8 FAST_B 75.6 FAST 62.7 DELAY} { via $x $ttrack($net) v2 }
wire metal2 0.13 $xdl 19.8 62.7 19.8
line $xclamp $ttrack(SLEEP) [expr {[gate XM24 1] + 0.12}]

# OUTPUT STAGE
# M30 is the cascode onto ITUNE, M33 and R11 set its gate VC.
device XM30 pfet_01v8_lvt 76.0 6.0 w 5 l 0.5 nf 8
device XM33 pfet_01v8_lvt 84.2 6.0 w 2 l 2 nf 1
rect nwell 75.735 5.735 [expr {$dev(XM33,x2) + 0.265}] [expr {$dev(XM30,y2) + 0.265}]
resistor XR11 88.5 6.0 1 7.5 1
stripes XM30 0 8.33
stripes XM30 1 10.33
gatebar XM30 1
via [gx XM30] [gate XM30 1] v1
wire metal2 0.13 [sd XM32 1] 12.15 86.0 12.15
line 86.0 [gate XM33 1] 12.15 20.6
via 86.0 [gate XM33 1] v1
gatebar XM33 1
rect metal1 [expr {[sd XM33 1] - 0.3}] [expr {[gate XM33 1] - 0.115}] [expr {[sd XM33 1] + 0.115}] [expr {[gate XM33 1] + 0.115}]
rect metal1 [expr {[sd XM33 1] - 0.115}] $dev(XM33,cy) [expr {[sd XM33 1] + 0.115}] [gate XM33 1]
via [sd XM33 0] $res(XR11,bottom) v1
via [strip XR11 0] $res(XR11,bottom) v1
wire metal2 0.13 [sd XM33 0] $res(XR11,bottom) [strip XR11 0] $res(XR11,bottom)
wire metal2 0.13 104.92 8.33 [sd XM30 0] 8.33
wire metal2 0.13 [sd XM30 1] 10.33 107.02 10.33

# R8 AND R9
# R8 runs from SA at its foot to SB at its head, R9 from SB down to VSS.
resistor XR8 99.12 44.0 1 17.23 1
resistor XR9 101.72 14.0 1 23.69 1
via [strip XR8 0] $res(XR8,bottom) v1
wire metal2 0.13 98.22 $ysa 98.22 $res(XR8,bottom) [strip XR8 0] $res(XR8,bottom)
via [strip XR8 0] $res(XR8,top) v1
wire metal2 0.13 100.185 $ysb 100.185 $res(XR8,top)
wire metal2 0.13 100.185 $ysb [strip XR9 0] $ysb [strip XR9 0] $res(XR9,top)
via [strip XR9 0] $res(XR9,top) v1
via [strip XR9 0] $res(XR9,bottom) v1
line [strip XR9 0] -0.3 $res(XR9,bottom)

# FAST TO THE RIGHT EDGE
wire metal2 0.13 [gx XM10] [gate XM10 1] [gx XM10] 91.0
wire metal2 0.13 11.8 91.0 40.0 91.0
via 40.0 91.0 v2 v3
wire metal4 0.2 40.0 91.0 106.9 91.0
via 106.9 91.0 v3

# VDD
# a metal2 rail along the top, and the C1 plate below the mirror array
set yvdd 99.9
rect metal2 0 [expr {$yvdd - 0.3}] 107.22 [expr {$yvdd + 0.3}]
for {set x [expr {$xd + 1.0}]} {$x < $xdr} {set x [expr {$x + 2.86}]} { via $x $ytopd mcon v1 }
rect metal1 $xd [expr {$ytopd - 0.145}] $xdr [expr {$ytopd + 0.145}]
line 96.9 67.5 $yvdd
foreach name {XM5 XM6 XM12} { line [sd $name 0] $dev($name,cy) $yvdd }
line [sd XM26 4] [expr {$dev(XM26,cy) - 1.0}] $dev(XM26,y2) $yvdd
via [sd XM26 4] $dev(XM26,y2) mcon v1
for {set i 0} {$i < 18} {incr i 3} { via [strip XRD $i] [expr {$res(XRD,bottom) + 0.3}] v1 v2 }
via 63.7 $dev(XM14,y2) mcon
rect metal1 63.55 $dev(XM14,y2) 63.85 [expr {$dev(XM14,y2) + 0.4}]
via 63.7 [expr {$dev(XM14,y2) + 0.4}] v1
wire metal2 0.13 63.7 [expr {$dev(XM14,y2) + 0.4}] 63.7 16.0
via 63.7 16.0 v2
wire metal3 0.15 63.7 16.0 63.7 22.8
via 77.0 $dev(XM30,y2) mcon v1
wire metal2 0.13 77.0 $dev(XM30,y2) 77.0 15.5
via 77.0 15.5 v2
wire metal3 0.15 77.0 15.5 77.0 22.8
via [strip XR11 0] $res(XR11,top) v1 v2
wire metal3 0.15 [strip XR11 0] $res(XR11,top) [strip XR11 0] 22.8

# VSS
# a metal2 rail along the bottom, the spine on the left and a column beside the tail
set yvss -0.3
rect metal2 -0.3 [expr {$yvss - 0.3}] 107.22 [expr {$yvss + 0.3}]
for {set x 0.6} {$x < 14} {set x [expr {$x + 1.48}]} { via $x 0 mcon v1 }
rect metal1 0 -0.145 13.97 $res(XR14,bottom)
for {set x 16.5} {$x < 49} {set x [expr {$x + 4.15}]} { via $x 0 mcon v1 }
line 52.6 $yvss 19.0
via 52.6 19.0 v1
rect metal1 52.45 19.0 52.75 20.5
via 52.6 20.5 mcon
via $dev(XM25,x1) $dev(XM25,cy) mcon v1 v2
rect metal3 52.45 [expr {$dev(XM25,cy) - 0.2}] 52.75 [expr {$dev(XM25,cy) + 0.2}]
via 53.0 6.0 mcon v1 v2
rect metal2 52.41 5.81 53.19 6.19
rect metal3 52.45 5.8 53.19 6.2
via 101.25 44.0 mcon
via 101.82 42.98 mcon
rect metal1 101.17 42.9 101.92 44.1
via [strip XR9 0] $res(XR9,y1) mcon
rect metal1 [expr {[strip XR9 0] - 0.145}] $res(XR9,y1) [expr {[strip XR9 0] + 0.145}] $res(XR9,bottom)
rect metal1 89.35 $yvss 89.65 $res(XR11,y1)
via 89.5 $res(XR11,y1) mcon
via 89.5 $yvss v1
rect metal1 81.85 $yvss 82.15 $dev(XM24,y1)
via 82.0 $dev(XM24,y1) mcon
via 82.0 $yvss v1
set x35 $dev(XM35,cx)
rect metal1 [expr {$x35 - 0.15}] $yvss [expr {$x35 + 0.15}] $dev(XM35,y1)
via $x35 $dev(XM35,y1) mcon
via $x35 $yvss v1

# TUNE LINE PRECHARGE
# M36 and R13 stand right of M1 under the mirror array. M36 takes BOOST from its line, its ring
# joins the array's rings at VDD, and its drain reaches ITUNE on metal4 over C1's top edge and down
# past R8.
resistor XR13 33.3 73.36 0.35 2 2
device XM36 pfet_01v8_lvt 37.5 73.36 w 5 l 1 nf 4 botc 0
set ys36 [expr {$dev(XM36,cy) + 1.0}]
set yd36 [expr {$dev(XM36,cy) - 1.0}]
stripes XM36 0 $ys36
stripes XM36 1 $yd36
gatebar XM36 1
set yg36 [gate XM36 1]
via [gx XM36] $yg36 v1
set yboost [expr {$rowy(3) + $mtrack(BOOST)}]
wire metal2 0.13 [gx XM36] $yg36 44.7 $yg36 44.7 $yboost 46.2 $yboost

# R13 from VDD at the head of strip 1 to the source bar at the head of strip 0
jumper XR13 0 1 bottom
set top13 $res(XR13,top)
via [strip XR13 0] $top13 v1
wire metal2 0.13 [strip XR13 0] $top13 [strip XR13 0] $ys36 [sd XM36 0] $ys36
wire metal1 0.12 [strip XR13 1] $top13 37.5 $top13
via 37.5 $top13 mcon

# M36 ring to the array (VDD), R13 ring to the VSS column of M1
rect metal1 37.5 [expr {73.36 - 0.145}] 53.2 [expr {73.36 + 0.145}]
via 43.7 73.36 mcon
via 53.0 73.36 mcon
set yr13 [expr {$dev(XM1,cy) - 0.8}]
rect metal1 32.44 [expr {$yr13 - 0.145}] 33.45 [expr {$yr13 + 0.145}]
via 33.3 $yr13 mcon
via 32.6 $yr13 v1

# drain to ITUNE
set xd36 [sd XM36 3]
via $xd36 $yd36 v2 v3
wire metal4 0.2 $xd36 $yd36 $xd36 70.0 99.5 70.0 99.5 10.33
via 99.5 10.33 v2 v3

# PORTS
pin VDD metal2 50.0 $yvdd
pin VSS metal2 50.0 $yvss
pin VTUNE metal3 49.0 -0.45
pin IB_TUNE metal3 21.005 100.45
pin SLEEP metal3 11.0 -0.45
pin SLEEP_B metal3 13.4 -0.45
pin ITUNE metal2 107.02 10.33
pin FAST metal3 106.9 91.0
pin IB_BASE metal2 107.02 $yibb

# WRITE
# The GDS is written before the full DRC style is chosen, because with that style selected Magic
# leaves the resistor (RPM) and tip implant (HVNTM) layers out of the GDS.
select top cell
writeall force
gds write julbar_tune.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "julbar_tune: [drc list count total] DRC errors in Magic"
quit -noprompt
