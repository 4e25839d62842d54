# HELPERS
proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer y x1 x2 {h 0.25}} { rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc vline {layer x y1 y2 {h 0.25}} { rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }

# Via stack at x y between two metals (m1 to m4)
proc via {x y from to} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k $i} {$k <= $j} {incr k} {
        set h [expr {$k == 3 ? 0.35 : 0.3}]
        rect [lindex $metals $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $i} {$k < $j} {incr k} {
        set h [expr {$k == 2 ? 0.25 : 0.2}]
        rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Port label box of a block, moved to where the block is placed
proc at {cell net {dx 0} {dy 0}} {
    lassign [dict get $::labels $cell $net] x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
proc mid {box} { list [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# Paths are relative to the project root, which make runs this from.
cd build/layout
file delete -force julbar_core.mag julbar_core.gds
drc off
units microns
snap internal

# BLOCK PORTS
set labels {}
foreach {cell nets} {
    julbar_tune {VDD VSS VTUNE IB_TUNE SLEEP SLEEP_B ITUNE FAST IB_BASE}
    julbar_loop {VDD VSS TANK RES_A RES_B IB_LOOP ITUNE NG_LOOP NG_TUNE VB_CG PG_VB FAST IB_BASE}
    julbar_pdsw {VDD VSS SLEEP SLEEP_B NG_LOOP NG_TUNE VB_CG PG_VB}
} {
    load $cell
    select top cell
    dict set bbox $cell [box values]
    foreach net $nets {
        box 0 0 0 0
        findlabel $net
        if {[box values] eq {0.0 0.0 0.0 0.0}} {error "no port $net in $cell"}
        dict set labels $cell $net [box values]
    }
}

# FLOORPLAN
# julbar_tune on the left, julbar_loop on the right over a channel that carries the bias lines
# to the loop's track ends, and julbar_pdsw in the channel under the loop's filter capacitors.
# The tune outputs drop to the channel on metal3 in the gap between the two blocks.
set xt [lindex [dict get $bbox julbar_tune] 2]
set xg [expr {$xt + 1.0}]
set lx [expr {$xt + 6.6 - [lindex [dict get $bbox julbar_loop] 0]}]
set ly 19.4
set px [expr {$lx + 8.0}]
set py 4.0
set yb -5.6
set yt [expr {$ly + [lindex [dict get $bbox julbar_loop] 3]}]

load julbar_core -force
foreach {inst cell x y} [list xtune julbar_tune 0 0 xloop julbar_loop $lx $ly xpdsw julbar_pdsw $px $py] {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $inst
    select clear
}

# channel levels: the switch outputs under julbar_pdsw, the rest above it
set level {VB_CG 1.0 NG_TUNE 1.8 NG_LOOP 2.6 PG_VB 16.0 IB_BASE 16.8 ITUNE 17.6 FAST 18.4}

# Each line runs on metal2 from its source x to the loop track, which comes down on metal1.
proc channel {net x} {
    global lx ly level
    set y [dict get $level $net]
    lassign [at julbar_loop $net $lx $ly] x1 y1 x2
    hline m2 $y [expr {$x - 0.3}] [expr {$x2 + 0.05}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y1 + 0.3}]
    rect via1 [expr {$x1 + 0.05}] [expr {$y - 0.18}] [expr {$x2 - 0.05}] [expr {$y + 0.18}]
}

# TUNE OUTPUTS
# ITUNE and IB_BASE leave the tune block on metal2, FAST on metal3.
set i 0
foreach net {IB_BASE ITUNE FAST} {
    set x [expr {$xg + $i}]
    lassign [mid [at julbar_tune $net]] xp yp
    set y [dict get $level $net]
    if {$net eq "FAST"} {
        hline m3 $yp [expr {$xp - 0.15}] [expr {$x + 0.3}] 0.15
        via $x $y m2 m3
    } else {
        hline m2 $yp [expr {$xp - 0.15}] [expr {$x + 0.3}] 0.15
        via $x $yp m2 m3
        via $x $y m2 m3
    }
    vline m3 $x $yp $y
    channel $net $x
    incr i
}

# SWITCH OUTPUTS
# The leftmost output takes the lowest level, so that no drop crosses another line.
foreach net {VB_CG NG_TUNE NG_LOOP} {
    lassign [at julbar_pdsw $net $px $py] x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 $x1 [expr {[dict get $level $net] - 0.25}] $x2 $y1
    channel $net $x
}
lassign [at julbar_pdsw PG_VB $px $py] x1 y1 x2 y2
rect m2 $x1 $y1 $x2 [dict get $level PG_VB]
channel PG_VB [expr {($x1 + $x2) / 2.0}]

# SLEEP AND SLEEP_B
# From the tune pins down to lines under the tune, and up into julbar_pdsw from the left.
set ys {SLEEP -2.0 SLEEP_B -3.0}
set xs [list SLEEP [expr {$px - 2.0}] SLEEP_B [expr {$px - 1.0}]]
foreach net {SLEEP SLEEP_B} {
    lassign [at julbar_tune $net] x1 y1 x2
    set y [dict get $ys $net]
    set x [dict get $xs $net]
    via [expr {($x1 + $x2) / 2.0}] $y m2 m3
    hline m2 $y [expr {($x1 + $x2) / 2.0}] $x
    via $x $y m2 m3
    lassign [mid [at julbar_pdsw $net $px $py]] xp yp
    vline m3 $x $y $yp
    if {$net eq "SLEEP"} {
        via $x $yp m1 m3
        hline m1 $yp $x [expr {$xp + 0.1}] 0.12
    } else {
        via $x $yp m2 m3
        hline m2 $yp $x [expr {$xp + 0.1}] 0.13
    }
}

# SUPPLIES
# VSS continues the tune's bottom rail under the channel, takes the switch rail on metal1 and
# rises on metal3 into the loop's capacitor plane. VDD leaves the tune's top rail on metal4
# down the gap and runs under the channel to the loop's VDD track and the switch rail.
lassign [mid [at julbar_tune VSS]] xp yvss
lassign [at julbar_pdsw VSS $px $py] x1 y1 x2
hline m2 $yvss [expr {$xt - 0.3}] [expr {$x2 + 0.3}] 0.3
rect m1 $x1 [expr {$yvss - 0.3}] $x2 $y1
via [expr {($x1 + $x2) / 2.0}] $yvss m1 m2
lassign [at julbar_loop VSS $lx $ly] x1 y1 x2 y2
set xvss [list [expr {$x1 + 0.6}] [expr {$x2}]]
rect m3 [lindex $xvss 0] $yb [lindex $xvss 1] $y2
via [expr {$x1 + 1.6}] $yvss m2 m3

set yvdd -4.5
set xvdd [expr {$xt + 4.6}]
lassign [mid [at julbar_tune VDD]] xp yp
hline m2 $yp [expr {$xt - 0.3}] [expr {$xvdd + 0.6}] 0.3
via $xvdd $yp m2 m4
vline m4 $xvdd $yvdd $yp 0.6
lassign [at julbar_loop VDD $lx $ly] x1 y1 x2
hline m4 $yvdd [expr {$xvdd - 0.6}] $x2 0.5
rect m1 $x1 $yb $x2 [expr {$y1 + 0.3}]
via [expr {($x1 + $x2) / 2.0}] $yvdd m1 m4
lassign [at julbar_pdsw VDD $px $py] x1 y1 x2 y2
set yp [expr {($y1 + $y2) / 2.0}]
set x [expr {$px + [lindex [dict get $bbox julbar_pdsw] 2] + 0.8}]
hline m1 $yp [expr {$x2 + 0.5}] [expr {$x + 0.3}] 0.3
via $x $yp m1 m4
vline m4 $x $yvdd $yp 0.35

# PORTS
lassign [at julbar_loop VDD $lx $ly] x1 y1 x2
pin VDD m1 $x1 $yb $x2 [expr {$yb + 0.6}]
pin VSS m3 [lindex $xvss 0] $yb [lindex $xvss 1] [expr {$yb + 0.6}]
lassign [at julbar_tune VTUNE] x1 y1 x2 y2
rect m3 $x1 $yb $x2 $y2
pin VTUNE m3 $x1 $yb $x2 [expr {$yb + 0.6}]
lassign [at julbar_loop IB_LOOP $lx $ly] x1 y1 x2
rect m1 $x1 $yb $x2 [expr {$y1 + 0.3}]
pin IB_LOOP m1 $x1 $yb $x2 [expr {$yb + 0.6}]
lassign [at julbar_tune IB_TUNE] x1 y1 x2 y2
rect m3 $x1 $y1 $x2 $yt
pin IB_TUNE m3 $x1 [expr {$yt - 0.6}] $x2 $yt
foreach net {SLEEP SLEEP_B} {
    lassign [at julbar_tune $net] x1 y1 x2 y2
    rect m3 $x1 $yb $x2 $y2
    pin $net m3 $x1 $yb $x2 [expr {$yb + 0.6}]
}
foreach net {TANK RES_A} {
    lassign [at julbar_loop $net $lx $ly] x1 y1 x2 y2
    rect m5 $x1 $yb $x2 $y2
    pin $net m5 $x1 $yb $x2 [expr {$yb + 1.6}]
}
pin RES_B m5 {*}[at julbar_loop RES_B $lx $ly]

# WRITE
# The GDS is written before the full DRC style is chosen, because with that style selected Magic
# leaves the resistor (RPM) and tip implant (HVNTM) layers out of the GDS.
select top cell
save julbar_core
gds write julbar_core.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "julbar_core: [drc list count total] DRC errors in Magic"

# LVS NETLIST
# A flat copy is extracted, so that the tail dummies, whose diffusions join only through the
# block's own wiring, can be dropped as shorted devices before the match.
drc off
flatten julbar_core_flat
load julbar_core_flat
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -o julbar_core_flat.spice
quit -noprompt
