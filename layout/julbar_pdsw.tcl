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
file delete -force julbar_pdsw.mag
drc off
snap internal
units microns
load julbar_pdsw -force

# DEVICES
# nmos along the bottom with their gates contacted on top, pmos above with their gates below
# Rings of unequal height may not abut, so MIN and MIP stand apart from the clamps.
device MCV nfet_01v8 0 0 w 1 l 0.15 nf 1 botc 0
device MCT nfet_01v8 1.58 0 w 1 l 0.15 nf 1 botc 0
device MCL nfet_01v8 3.16 0 w 1 l 0.15 nf 1 botc 0
device MIN nfet_01v8 5.34 0 w 2 l 0.15 nf 1 botc 0
device MCP pfet_01v8 3.16 5.2 w 1 l 0.15 nf 1 topc 0
device MIP pfet_01v8 5.34 5.2 w 4 l 0.15 nf 1 topc 0
set top $dev(MIP,y2)
set right [expr {$dev(MIN,cx) + 0.79}]
rect nwell [expr {$dev(MCP,cx) + 0.5}] [expr {$dev(MCP,y1) - 0.265}] [expr {$dev(MIP,cx) - 0.5}] [expr {$dev(MCP,y2) + 0.265}]

# SUPPLIES
# Sources run to the rails on the left stripe, and the rails tie the guard rings.
wire metal1 0.3 0 0 $right 0
wire metal1 0.3 3.16 $top $right $top
foreach name {MCV MCT MCL MIN} {
    set x [sd $name 0]
    wire metal1 0.115 $x 0 $x $dev($name,cy)
    via $x 0 mcon
}
foreach name {MIP MCP} {
    set x [sd $name 0]
    wire metal1 0.115 $x $dev($name,cy) $x $top
    via $x $dev($name,y2) mcon
}

# SLEEP
set ys 4.4
wire metal1 0.1 0 $ys [sd MIN 0] $ys
foreach name {MCV MCT MCL} {
    wire metal1 0.085 $dev($name,cx) [gate $name 1] $dev($name,cx) $ys
}
wire metal1 0.085 $dev(MIN,cx) [gate MIN 1] $dev(MIN,cx) [gate MIP -1]
wire metal1 0.1 [sd MIN 0] $ys $dev(MIN,cx) $ys

# SLEEP_B
set yb 4.9
via [sd MIN 1] $dev(MIN,cy) v1
via [sd MIP 1] $dev(MIP,cy) v1
via $dev(MCP,cx) [gate MCP -1] v1
wire metal2 0.13 [sd MIN 1] $dev(MIN,cy) [sd MIP 1] $dev(MIP,cy)
wire metal2 0.13 0 $yb [sd MIN 1] $yb
wire metal2 0.13 $dev(MCP,cx) [gate MCP -1] $dev(MCP,cx) $yb

# CLAMPED NODES
set yp [expr {$top + 0.6}]
foreach name {MCV MCT MCL} {
    via [sd $name 1] $dev($name,cy) v1
    wire metal2 0.13 [sd $name 1] $dev($name,cy) [sd $name 1] -0.6
}
via [sd MCP 1] $dev(MCP,cy) v1
wire metal2 0.13 [sd MCP 1] $dev(MCP,cy) [sd MCP 1] $yp

# PORTS
pin VDD metal1 5.5 $top
pin VSS metal1 0.4 0
pin SLEEP metal1 0.1 $ys
pin SLEEP_B metal2 0.1 $yb
pin NG_LOOP metal2 [sd MCL 1] -0.5
pin NG_TUNE metal2 [sd MCT 1] -0.5
pin VB_CG metal2 [sd MCV 1] -0.5
pin PG_VB metal2 [sd MCP 1] [expr {$yp - 0.1}]

# WRITE
# The GDS is written before the full DRC style is chosen, because with that style selected Magic
# leaves the resistor (RPM) and tip implant (HVNTM) layers out of the GDS.
select top cell
writeall force
gds write julbar_pdsw.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "julbar_pdsw: [drc list count total] DRC errors in Magic"
quit -noprompt
