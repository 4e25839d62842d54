# SIZES
# Schematic sizes in um. A device of nf fingers is drawn as nf fingers of w/nf, and MTSF as
# its two halves MTSFA and MTSFB, which the extraction joins again.
set mos {
    MCG  {model nfet w 60  l 0.15 nf 12}
    MSF  {model nfet w 100 l 0.15 nf 20}
    MREP {model nfet w 2.2 l 0.15 nf 1}
    MDB  {model nfet w 8    l 2    nf 1}
    MTSFA {model nfet w 528 l 2    nf 66}
    MTSFB {model nfet w 520 l 2    nf 65}
    MTB  {model nfet w 216  l 2    nf 27}
    MDL  {model nfet w 20  l 2    nf 2}
    MVN  {model nfet w 20  l 2    nf 2}
    MDT  {model nfet w 20  l 2    nf 2}
    MTT  {model nfet w 400 l 2    nf 40}
    MFL  {model nfet w 4   l 0.15 nf 1}
    MFT  {model nfet w 4   l 0.15 nf 1}
    MVPD {model pfet w 40  l 1    nf 4}
    MVP  {model pfet w 40  l 1    nf 4}
}
set res {
    RD  {w 2.85 l 2}
    RFL {w 0.69 l 10}
    RFT {w 0.69 l 10}
    RVB {w 0.69 l 9}
}
set mim {
    CT  {w 15.5 l 15.5 mf 1}
    CS  {w 18   l 18   mf 1}
    CC  {w 31.6 l 31.6 mf 4}
    CFL {w 31.6 l 31.6 mf 2}
    CFT {w 31.6 l 31.6 mf 2}
    CVB {w 31.6 l 31.6 mf 2}
}

# line widths in the mirror rows; RES_A and VSS carry about 0.8 mA a row
set linew {RES_A 1.0 CGS 1.0 VSS 1.2}

# mirror devices: drain and gate
set conn {
    MTSFA {RES_A IB_BASE}  MTSFB {RES_A IB_BASE}  MTB {CGS IB_BASE}  MDB {IB_BASE IB_BASE}
    MVN  {PG_VB NG_LOOP}  MDL {IB_LOOP IB_LOOP}
    MTT  {CGS NG_TUNE}    MDT {ITUNE ITUNE}
    MVP  {VB_CG PG_VB}    MVPD {PG_VB PG_VB}
}

# OUTPUT
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Only this cell's views go; the folder also holds the other blocks and the generator cells.
# A julbar_loop.mag left there would be read back by load and drawn over.
file delete -force julbar_loop.mag julbar_loop.gds

drc off
snap internal
units microns
load julbar_loop -force

# HELPERS
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a generated device with its origin at x y; the generators draw about the origin.
proc place {inst x y type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $type $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001} {move e [um $dx]}
    if {abs($dy) > 0.001} {move n [um $dy]}
    select cell $inst
    set bbox [box values]
    select clear
    return $bbox
}

# Via stack over a box, metals from..to (li m1 m2 m3 m4 m5)
proc stack {x1 y1 x2 y2 from to} {
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k $i} {$k <= $j} {incr k} {
        set g [expr {$k == 5 ? 0.15 : 0.05}]
        rect [lindex $metals $k] [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set k $i} {$k < $j} {incr k} {
        rect [lindex $cuts $k] $x1 $y1 $x2 $y2
    }
}

proc pitch {l} { expr {max($l + 0.29, 0.48)} }
proc size {dev key} { dict get $::mos $dev $key }
proc finger {dev} { expr {[size $dev w] / double([size $dev nf])} }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::portno]
}
set portno 0

# MIRROR ARRAYS
# Common-centroid pattern. Each row is two half-rows mirrored about a centre gap, and a slot is
# a finger pair sharing its drain. A device of odd nf puts its last finger at an inner half-row
# end, with its drain on the end diffusion and a dummy tied to that drain beyond it. The
# reference takes the slot (or inner end) next to the centre, couples take the next mirror
# slots, and the rest fill mirror slots outwards, each time the device with the largest share
# still to place. Dummy pairs take what is left, outermost.
proc centroid {rows h ref couples devices} {
    set cr [expr {($rows - 1) / 2.0}]
    set slots {}
    set inner {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach c [concat [lrange {-8 -7 -6 -5 -4 -3 -2 -1} [expr {8 - $h}] end] [lrange {1 2 3 4 5 6 7 8} 0 [expr {$h - 1}]]] {
            lappend slots [list [expr {hypot(($r - $cr) * 10.0, (abs($c) - 0.5) * 4.6)}] $r $c]
            set grid($r,$c) ""
        }
        foreach side {-1 1} {
            lappend inner [list [expr {hypot(($r - $cr) * 10.0, 1.0) + ($side > 0 ? 0.01 : 0)}] $r $side]
            set single($r,$side) ""
        }
    }
    if {$h > 8} {error "half-rows of more than 8 pairs"}

    # single fingers, the reference first and then the smaller devices
    set odd {}
    foreach dev $devices {
        if {[size $dev nf] % 2} {lappend odd [list [size $dev nf] $dev]}
    }
    set odd [lmap item [lsort -integer -index 0 $odd] {lindex $item 1}]
    if {$ref ne "" && [size $ref nf] % 2} {set odd [concat $ref $odd]}
    if {[llength $odd] > [llength $inner]} {error "too few half-row ends for the single fingers"}
    foreach dev $odd slot [lrange [lsort -real -index 0 $inner] 0 [expr {[llength $odd] - 1}]] {
        set single([lindex $slot 1],[lindex $slot 2]) $dev
    }

    # pairs
    set specials {}
    if {$ref ne ""} {
        set n [expr {[size $ref nf] / 2}]
        for {} {$n >= 2} {incr n -2} {lappend specials [list $ref $ref]}
        if {$n == 1} {lappend specials [list $ref ""]}
    }
    foreach couple $couples {lappend specials $couple}
    foreach dev $devices {
        dict set left $dev [expr {[size $dev nf] / 2}]
        dict set total $dev [expr {max(1, [size $dev nf] / 2)}]
    }
    foreach couple $couples {
        foreach dev $couple {dict incr left $dev -1}
    }
    foreach slot [lsort -real -index 0 $slots] {
        lassign $slot d r c
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {-$c}]
        if {$grid($r,$c) ne ""} continue
        if {[llength $specials]} {
            lassign [lindex $specials 0] a b
            set specials [lrange $specials 1 end]
            set grid($r,$c) $a
            if {$b ne ""} {set grid($mr,$mc) $b}
            continue
        }
        set need [expr {$grid($mr,$mc) eq "" ? 2 : 1}]
        set best ""
        set singles {}
        foreach dev $devices {
            set n [dict get $left $dev]
            if {$n == 1} {lappend singles $dev}
            if {$n < $need} continue
            set share [expr {$n / double([dict get $total $dev])}]
            if {$best eq "" || $share > $bestshare} {set best $dev; set bestshare $share}
        }
        if {$best ne ""} {
            set grid($r,$c) $best
            dict incr left $best -1
            if {$need == 2} {
                set grid($mr,$mc) $best
                dict incr left $best -1
            }
            continue
        }
        lappend singles DUM DUM
        set grid($r,$c) [lindex $singles 0]
        if {[lindex $singles 0] ne "DUM"} {dict incr left [lindex $singles 0] -1}
        if {$need == 2} {
            set grid($mr,$mc) [lindex $singles 1]
            if {[lindex $singles 1] ne "DUM"} {dict incr left [lindex $singles 1] -1}
        }
    }
    dict for {dev n} $left {
        if {$n > 0} {error "centroid grid of $rows rows and $h pairs a half-row too small for $dev"}
    }
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set lefthalf {}
        set righthalf {}
        for {set c $h} {$c >= 1} {incr c -1} {lappend lefthalf $grid($r,-$c)}
        for {set c $h} {$c >= 1} {incr c -1} {lappend righthalf $grid($r,$c)}
        lappend pattern [list $lefthalf $single($r,-1) $righthalf $single($r,1)]
    }
    return [list $pattern [expr {[llength $odd] > 0}]]
}

# Fingers and diffusions of one half-row, outer end first: a list of {device gate} and the list
# of diffusion nets between and beside them
proc halfrow {pairs single inner source} {
    global conn
    set fingers [list [list DUM $source]]
    set nets [list $source $source]
    foreach dev $pairs {
        set drain [expr {$dev eq "DUM" ? $source : [lindex [dict get $conn $dev] 0]}]
        set gate [expr {$dev eq "DUM" ? $source : [lindex [dict get $conn $dev] 1]}]
        lappend fingers [list $dev $gate] [list $dev $gate]
        lappend nets $drain $source
    }
    if {$single ne ""} {
        lassign [dict get $conn $single] drain gate
        lappend fingers [list $single $gate] [list DUM $drain]
        lappend nets $drain $drain
    } else {
        for {set i 0} {$i < $inner} {incr i} {
            lappend fingers [list DUM $source]
            lappend nets $source
        }
    }
    return [list $fingers $nets]
}

# Rows of shared-diffusion fingers, a generated device each half-row. Metal2 lines over each row
# collect the drains and sources, a metal2 line over the top gate contacts carries the main gate
# and one under the bottom contacts a second gate, and diodes and dummies tie their gates to a
# diffusion of their own net on metal1. Every line runs right to its metal1 track.
proc mirror {tag x0 y0 rows h ref couples devices source tracks} {
    global conn
    set all [concat $ref [join $couples] $devices]
    set dev0 [lindex $all 0]
    set model [size $dev0 model]
    set w [finger $dev0]
    set l [size $dev0 l]
    set gates {}
    foreach dev $all {
        if {[finger $dev] != $w || [size $dev l] != $l || [size $dev model] ne $model} {
            error "$dev does not fit the $tag array"
        }
        lassign [dict get $conn $dev] drain gate
        if {$gate ne $drain && $gate ni $gates} {lappend gates $gate}
    }
    if {[llength $gates] > 2} {error "more than two gate nets in the $tag array"}
    lassign $gates gate gate2
    lassign [centroid $rows $h $ref $couples [concat [join $couples] $devices]] pattern odd
    set inner [expr {$odd ? 2 : 1}]

    set p [pitch $l]
    set hw [expr {$w / 2.0}]
    set rowpitch [expr {$w + 2.1}]
    set padw [expr {max($l / 2.0 - 0.02, 0.145)}]
    set gap 1.0
    if {$model eq "pfet"} {set tapc nsc; set tapd nsubdiff} else {set tapc psc; set tapd psubdiff}

    set ytaps {}
    set bands {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + $hw + 1.4 + $r * $rowpitch}]
        lassign [lindex $pattern $r] lpairs lsingle rpairs rsingle
        puts "$tag row $r: $lpairs \[$lsingle | $rsingle\] [lreverse $rpairs]"
        lassign [halfrow $lpairs $lsingle $inner $source] lf ln
        lassign [halfrow $rpairs $rsingle $inner $source] rf rn
        set xr0 [expr {$x0 + [llength $lf] * $p + $gap}]
        set halves [list [list $x0 $lf $ln] [list $xr0 [lreverse $rf] [lreverse $rn]]]
        set xsn [expr {$xr0 + [llength $rf] * $p}]
        set i 0
        foreach half $halves {
            lassign $half xh fingers nets
            set nf [llength $fingers]
            place ${tag}${r}_$i [expr {$xh + $nf * $p / 2.0}] $yc sky130::sky130_fd_pr__${model}_01v8 w $w l $l nf $nf guard 0
            incr i
        }
        if {$r == 0} {lappend ytaps [expr {$yc - $hw - 1.26}]}
        lappend ytaps [expr {$yc + $hw + 0.85}]

        # The RF drain (RES_A or CGS, first in track order) runs narrow along the bottom, and the
        # source line sits under the other drains at the top, away from it.
        set present {}
        foreach {net xr} $tracks {
            foreach half $halves {
                if {$net ne $source && $net in [lindex $half 2] && $net ni $present} {lappend present $net}
            }
        }
        set line [dict create]
        set ly1 [expr {$yc - $hw}]
        set ly2 [expr {$yc + $hw}]
        foreach net [lreverse [lrange $present 1 end]] {
            set lh [expr {[dict exists $::linew $net] ? [dict get $::linew $net] : 0.5}]
            dict set line $net [list [expr {$ly2 - $lh}] $ly2]
            set ly2 [expr {$ly2 - $lh - 0.3}]
        }
        if {[llength $present]} {
            set net [lindex $present 0]
            set lh [expr {[dict exists $::linew $net] ? [dict get $::linew $net] : 0.5}]
            dict set line $net [list $ly1 [expr {$ly1 + $lh}]]
            set ly1 [expr {$ly1 + $lh + 0.3}]
        }
        if {[dict exists $::linew $source]} {set ly1 [expr {$ly2 - [dict get $::linew $source]}]}
        dict set line $source [list $ly1 $ly2]
        dict for {net span} $line {
            lassign $span ly1 ly2
            lassign [dict get $tracks $net] b1 b2
            rect m2 [expr {$x0 - 0.3}] $ly1 [expr {$b2 + 0.05}] $ly2
            rect via1 $b1 [expr {$ly1 + 0.05}] $b2 [expr {$ly2 - 0.05}]
        }

        set gy1 [expr {$yc + $hw + 0.16}]
        set gy2 [expr {$yc + $hw + 0.39}]
        set bottom 0
        foreach half $halves {
            lassign $half xh fingers nets
            set nf [llength $fingers]
            for {set j 0} {$j <= $nf} {incr j} {
                set x [expr {$xh + $j * $p}]
                lassign [dict get $line [lindex $nets $j]] ly1 ly2
                rect m1 [expr {$x - 0.145}] [expr {$ly1 + 0.01}] [expr {$x + 0.145}] [expr {$ly2 - 0.01}]
                rect via1 [expr {$x - 0.13}] [expr {$ly1 + 0.06}] [expr {$x + 0.13}] [expr {$ly2 - 0.06}]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$xh + ($k + 0.5) * $p}]
                set g [lindex $fingers $k 1]
                if {$g eq $gate} {
                    rect m1 [expr {$gx - $padw}] $gy1 [expr {$gx + $padw}] [expr {$yc + $hw + 0.80}]
                    rect via1 [expr {$gx - $padw + 0.05}] [expr {$yc + $hw + 0.36}] [expr {$gx + $padw - 0.05}] [expr {$yc + $hw + 0.72}]
                    continue
                }
                if {$g eq $gate2} {
                    rect m1 [expr {$gx - $padw}] [expr {$yc - $hw - 0.80}] [expr {$gx + $padw}] [expr {$yc - $hw - 0.16}]
                    rect via1 [expr {$gx - $padw + 0.05}] [expr {$yc - $hw - 0.72}] [expr {$gx + $padw - 0.05}] [expr {$yc - $hw - 0.36}]
                    set bottom 1
                    continue
                }
                # Tie to a side diffusion of the gate's net, where the finger beyond it is tied
                # the same way or the half-row ends, so the bar meets no other gate contact.
                set tied 0
                foreach {side j k2} [list -1 $k [expr {$k - 1}] 1 [expr {$k + 1}] [expr {$k + 1}]] {
                    if {[lindex $nets $j] ne $g} continue
                    if {$k2 >= 0 && $k2 < $nf} {
                        set g2 [lindex $fingers $k2 1]
                        if {$g2 ne $g || $g2 eq $gate || $g2 eq $gate2} continue
                    }
                    set xd [expr {$xh + $j * $p}]
                    rect m1 [expr {min($gx - $padw, $xd - 0.115)}] $gy1 [expr {max($gx + $padw, $xd + 0.115)}] $gy2
                    rect m1 [expr {$xd - 0.115}] [expr {$yc + $hw - 0.2}] [expr {$xd + 0.115}] $gy2
                    set tied 1
                }
                if {!$tied} {error "$tag row $r: gate of finger $k has no diffusion to tie to"}
            }
        }
        lassign [dict get $tracks $gate] b1 b2
        rect m2 [expr {$x0 - 0.3}] [expr {$yc + $hw + 0.30}] [expr {$b2 + 0.05}] [expr {$yc + $hw + 0.78}]
        rect via1 $b1 [expr {$yc + $hw + 0.35}] $b2 [expr {$yc + $hw + 0.73}]
        if {$bottom} {
            lassign [dict get $tracks $gate2] b1 b2
            rect m2 [expr {$x0 - 0.3}] [expr {$yc - $hw - 0.78}] [expr {$b2 + 0.05}] [expr {$yc - $hw - 0.30}]
            rect via1 $b1 [expr {$yc - $hw - 0.73}] $b2 [expr {$yc - $hw - 0.35}]
        }
        lappend bands [list $yc [expr {$yc - $hw}] [expr {$yc + $hw}] $bottom]
    }

    # taps above and below every row, tied on local interconnect to the source track
    lassign [dict get $tracks $source] b1 b2
    foreach yt $ytaps {
        rect $tapd [expr {$x0 - 0.3}] $yt [expr {$xsn + 0.3}] [expr {$yt + 0.41}]
        rect $tapc [expr {$x0 - 0.1}] [expr {$yt + 0.12}] [expr {$xsn + 0.1}] [expr {$yt + 0.29}]
        rect li [expr {$x0 - 0.2}] [expr {$yt + 0.12}] $b2 [expr {$yt + 0.29}]
        rect mcon [expr {$b1 + 0.05}] [expr {$yt + 0.12}] [expr {$b2 - 0.05}] [expr {$yt + 0.29}]
    }
    set ybot [lindex $ytaps 0]
    set ytop [expr {[lindex $ytaps end] + 0.41}]
    if {$model eq "pfet"} {
        rect nwell [expr {$x0 - 0.8}] [expr {$ybot - 0.4}] [expr {$xsn + 0.8}] [expr {$ytop + 0.4}]
    }
    return [dict create x0 $x0 x1 $xsn y0 $ybot y1 $ytop bands $bands]
}

# Width of a mirror array of rows of two half-rows of h pairs
proc mirror_width {dev h odd} {
    expr {2 * (2 * $h + 1 + ($odd ? 2 : 1)) * [pitch [size $dev l]] + 1.0}
}

# Metal1 track, drawn between two heights
proc track {net y1 y2} {
    lassign [dict get $::tracks $net] x1 x2
    rect m1 $x1 $y1 $x2 $y2
}

# Metal2 jumper at height y from metal1 at x to a track
proc jumper {net x y} {
    lassign [dict get $::tracks $net] x1 x2
    rect m2 [expr {min($x - 0.3, $x1 - 0.05)}] [expr {$y - 0.25}] [expr {max($x + 0.3, $x2 + 0.05)}] [expr {$y + 0.25}]
    rect via1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Pairs a half-row for the devices of an array
proc halfpairs {rows devices} {
    set pairs 0
    foreach dev $devices {incr pairs [expr {[size $dev nf] / 2}]}
    return [expr {($pairs + 2 * $rows - 1) / (2 * $rows)}]
}

# MIM unit with its plate centred at cx cy. The generator puts the bottom plate contact (a metal4
# strip over via3) on the right of the plate; flip puts it on the left.
proc mimcap {inst cx cy w l {flip 0}} {
    set ox [expr {$flip ? $cx - 0.73 : $cx + 0.73}]
    place $inst $ox $cy sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 100 lmax 100
    if {$flip} {
        select cell $inst
        sideways
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$ox - ($x1 + $x2) / 2.0}]
        if {abs($dx) > 0.001} {move e [um $dx]}
        select clear
    }
}

# Top plate taps on metal4. Via4 may not sit on the plate, so a metal4 stub leaves the plate edge
# (abutting the plate's own metal4) and crosses the plate border into the gap beyond.
proc plate {cx cy w l side length} {
    set hw [expr {$w / 2.0 - 1.0}]
    set hl [expr {$l / 2.0 - 1.0}]
    switch $side {
        n {rect m4 [expr {$cx - $hw}] [expr {$cy + $l / 2.0 - 0.195}] [expr {$cx + $hw}] [expr {$cy + $l / 2.0 + $length}]}
        s {rect m4 [expr {$cx - $hw}] [expr {$cy - $l / 2.0 + 0.195}] [expr {$cx + $hw}] [expr {$cy - $l / 2.0 - $length}]}
        e {rect m4 [expr {$cx + $w / 2.0 - 0.195}] [expr {$cy - $hl}] [expr {$cx + $w / 2.0 + $length}] [expr {$cy + $hl}]}
        w {rect m4 [expr {$cx - $w / 2.0 + 0.195}] [expr {$cy - $hl}] [expr {$cx - $w / 2.0 - $length}] [expr {$cy + $hl}]}
    }
}

# Metal4 down to a metal1 track
proc drop {net y} {
    lassign [dict get $::tracks $net] x1 x2
    stack $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] m1 m4
}


# A jumper to a track that gate lines cross must run within a row, clear of those lines.
proc inband {y bands} {
    set best ""
    foreach band $bands {
        lassign $band yc y1 y2
        if {$y > $y1 + 0.5 && $y < $y2 - 0.5} {return $y}
        if {$best eq "" || abs($yc - $y) < abs($best - $y)} {set best $yc}
    }
    return $best
}

proc restype {w} {
    return sky130::sky130_fd_pr__res_high_po_[dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
}

# Poly resistor standing upright, its contact pads centred l/2 + 1 above and below
proc resistor {name x y} {
    set w [dict get $::res $name w]
    set l [dict get $::res $name l]
    place [string tolower $name] $x $y [restype $w] w $w l $l guard 0
    set d [expr {$l / 2.0 + 1.0}]
    return [list [expr {$y - $d}] [expr {$y + $d}]]
}

proc pad {x y {half 0.2}} {
    rect m1 [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc shift {inst x} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    if {abs($dx) > 0.001} {move e [um $dx]}
    select cell $inst
    set bbox [box values]
    select clear
    return $bbox
}

# Guard ring centre lines of a generated device, from the bounding box of its well
proc ring {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x1 + 0.265}] [expr {$y1 + 0.265}] [expr {$x2 - 0.265}] [expr {$y2 - 0.265}]]
}

# Straps of a multi-finger device: even strips on the lower metal2 line and odd strips on the
# upper one, or the other way round with flip
proc straps {xc yc dev {flip 0}} {
    set nf [size $dev nf]
    set p [pitch [size $dev l]]
    set hw [expr {[finger $dev] / 2.0}]
    set xs0 [expr {$xc - $nf * $p / 2.0}]
    set xsn [expr {$xc + $nf * $p / 2.0}]
    set lo [list [expr {$yc - $hw}] [expr {$yc - 0.15}]]
    set hi [list [expr {$yc + 0.15}] [expr {$yc + $hw}]]
    foreach band [list $lo $hi] {
        rect m2 [expr {$xs0 - 0.3}] [lindex $band 0] [expr {$xsn + 0.3}] [lindex $band 1]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xs0 + $j * $p}]
        lassign [expr {($j % 2 == 0) != $flip ? $lo : $hi}] y1 y2
        rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.01}] [expr {$x + 0.145}] [expr {$y2 - 0.01}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    }
    return [list $xs0 $xsn]
}

# Gate bars over the alternating top and bottom gate contacts, run out to x2
proc gatebars {xc yc dev x2} {
    set nf [size $dev nf]
    set p [pitch [size $dev l]]
    set hw [expr {[finger $dev] / 2.0}]
    set g0 [expr {$xc - ($nf - 1) * $p / 2.0}]
    set gn [expr {$xc + ($nf - 1) * $p / 2.0}]
    rect m1 [expr {$g0 + $p - 0.145}] [expr {$yc + $hw + 0.16}] $x2 [expr {$yc + $hw + 0.39}]
    rect m1 [expr {$g0 - 0.145}] [expr {$yc - $hw - 0.39}] $x2 [expr {$yc - $hw - 0.16}]
}

# FLOORPLAN
# Each array holds one RF drain net. The follower tail MTSF is drawn as two arrays of three
# rows (MTSFA and MTSFB) with the base array of I_BASE (MTB) round their diode MDB between
# them, so that MDB sits at the centroid of both. The tune array holds I_TUNE (MTT) round its
# diode MDT with the MDL and MVN mirror pair beside the centre, on top. All end at the same x,
# and a channel of metal1 tracks runs up their right side. The filter and bias MIMs sit over the
# arrays on a VSS metal3 plane.
set rowsS 3
set rowsB 2
set rowsT 2
set sfA {"" {} {MTSFA}}
set sfB {"" {} {MTSFB}}
set baseA {MDB {} {MTB}}
set tuneA {MDT {{MDL MVN}} {MTT}}
set hS [halfpairs $rowsS MTSFB]
set hB [halfpairs $rowsB {MDB MTB}]
set hT [halfpairs $rowsT {MDT MDL MVN MTT}]
set xA 1.0
set xsn [expr {$xA + [mirror_width MTSFB $hS 1]}]

# A line crosses every track left of its own, so nets that need side branches sit on the right.
set x [expr {$xsn + 1.0}]
set tracks {}
foreach {net width} {RES_A 3.0 VSS 2.0 CGS 2.0 PG_VB 0.6 IB_BASE 0.6 IB_LOOP 0.6 NG_LOOP 0.8 ITUNE 0.6 NG_TUNE 0.8 VB_CG 0.8 FAST 0.6} {
    dict set tracks $net [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + 0.4}]
}
set xchan $x

# TAIL ARRAYS
set y 5.0
foreach {name tag rows h spec odd} [list SA tsa $rowsS $hS $sfA 0 B tb $rowsB $hB $baseA 1 SB tsb $rowsS $hS $sfB 1 T tt $rowsT $hT $tuneA 0] {
    set dev [lindex $spec 2 end]
    set x0 [expr {$xsn - [mirror_width $dev $h $odd]}]
    set arr($name) [mirror $tag $x0 $y $rows $h {*}$spec VSS $tracks]
    set y [expr {[dict get $arr($name) y1] + 0.45}]
}
set A $arr(SA)
set T $arr(T)

# free metal2 between the rows (above the gate line, below the next row and its gate line)
set zones {}
set cgszones {}
foreach name {SA B SB T} {
    set bands [dict get $arr($name) bands]
    for {set r 0} {$r < [llength $bands] - 1} {incr r} {
        lassign [lindex $bands [expr {$r + 1}]] yc y1 y2 bottom
        set lo [expr {[lindex $bands $r 2] + 0.78 + 0.28}]
        set hi [expr {$y1 - 0.28 - ($bottom ? 0.78 : 0)}]
        if {$hi - $lo < 0.6} continue
        lappend zones [expr {($lo + $hi) / 2.0}]
        if {$name in {B T}} {lappend cgszones [expr {($lo + $hi) / 2.0}]}
    }
}

# FILTER AND BIAS CAPACITORS
# CFL, CFT and CVB, two units each, bottom plates on one VSS plane. The top plates join on a
# metal4 bar in the gap above their row, which runs right to the drop onto the track.
set uw [dict get $mim CFL w]
set pitchx [expr {$uw + 2.0}]
set pitchy [expr {$uw + 2.0}]
set cx0 [expr {0.6 + $uw / 2.0}]
set cy0 [expr {2.0 + $uw / 2.0}]
set caprow 0
foreach {cap net} {CFL NG_LOOP CFT NG_TUNE CVB VB_CG} {
    set cy [expr {$cy0 + $caprow * $pitchy}]
    set w [dict get $mim $cap w]
    set l [dict get $mim $cap l]
    for {set i 0} {$i < [dict get $mim $cap mf]} {incr i} {
        set cx [expr {$cx0 + $i * $pitchx}]
        mimcap [string tolower $cap]$i $cx $cy $w $l
        plate $cx $cy $w $l n 1.4
    }
    set ybar [expr {$cy + $l / 2.0 + 1.0}]
    lassign [dict get $tracks $net] x1 x2
    rect m4 [expr {$cx0 - $w / 2.0 + 1.0}] [expr {$ybar - 0.4}] [expr {$x2 + 0.05}] [expr {$ybar + 0.4}]
    drop $net $ybar
    lappend drops $ybar
    set capx2 [expr {$cx + $w / 2.0}]
    incr caprow
}
set plane_x2 [expr {$capx2 + 1.66}]
set plane_y2 [expr {$cy + $l / 2.0 + 0.2}]
rect m3 0.4 1.8 $plane_x2 $plane_y2
set yvbar $ybar

# VSS track to the plane in every free zone
lassign [dict get $tracks VSS] vx1 vx2
set px [expr {$plane_x2 - 0.9}]
foreach y $zones {
    rect m2 [expr {$px - 0.1}] [expr {$y - 0.3}] [expr {$vx2 + 0.05}] [expr {$y + 0.3}]
    rect via1 $vx1 [expr {$y - 0.25}] $vx2 [expr {$y + 0.25}]
    rect via2 $px [expr {$y - 0.25}] [expr {$plane_x2 - 0.15}] [expr {$y + 0.25}]
}

# TRACKS
set yAtop [dict get $arr(SB) y1]
set yTtop [dict get $T y1]
track RES_A 0.5 $yAtop
track VSS 0.5 $yTtop
track CGS [dict get $arr(B) y0] $yTtop
track PG_VB 0 $yTtop
track IB_BASE 0 $yAtop
track IB_LOOP 0 $yTtop
track NG_LOOP 0 $yTtop
track ITUNE 0 $yTtop
track NG_TUNE 0 $yTtop
track VB_CG 0 [expr {$yvbar + 0.3}]


# FAST SWITCHES AND FILTER RESISTORS
# RFL and RFT stand in the channel; their pads reach the tracks on metal2 jumpers. MFL and MFT
# sit beside them, each in its own guard ring tied to a VSS metal3 band.
set xrfl [expr {$xchan + 0.8}]
set xrft [expr {$xrfl + 1.6}]
set ybase [lindex [lindex [dict get $A bands] 0] 0]
lassign [resistor RFL $xrfl [expr {$ybase + [dict get $res RFL l] / 2.0 + 1.0}]] y1 y2
pad $xrfl $y1
jumper NG_LOOP $xrfl $y1
set yj [inband $y2 [dict get $A bands]]
rect m1 [expr {$xrfl - 0.2}] [expr {min($y2, $yj)}] [expr {$xrfl + 0.2}] [expr {max($y2, $yj)}]
pad $xrfl $yj
jumper IB_LOOP $xrfl $yj
lassign [resistor RFT $xrft [expr {$ybase + 3.0 + [dict get $res RFT l] / 2.0 + 1.0}]] y1 y2
pad $xrft $y1
jumper NG_TUNE $xrft $y1
pad $xrft $y2
jumper ITUNE $xrft $y2

set xsw [expr {$xrft + 2.5}]
set vband {19.0 33.0}
foreach {dev y drain source side} {MFL 22.3 IB_LOOP NG_LOOP -1 MFT 28.7 ITUNE NG_TUNE 1} {
    set hw [expr {[finger $dev] / 2.0}]
    set bbox [place [string tolower $dev] $xsw $y sky130::sky130_fd_pr__nfet_01v8 \
        w [finger $dev] l [size $dev l] nf 1 guard 1 viagr 0 viagl 100 viagt 0 viagb 0]
    lassign [ring $bbox] rx1 ry1 rx2 ry2
    set xd [expr {$xsw - 0.24}]
    set xs [expr {$xsw + 0.24}]
    rect m1 [expr {$xd - 0.145}] [expr {$y + 0.85}] [expr {$xd + 0.145}] [expr {$y + 1.55}]
    rect via1 [expr {$xd - 0.13}] [expr {$y + 0.95}] [expr {$xd + 0.13}] [expr {$y + 1.45}]
    jumper $drain $xd [expr {$y + 1.2}]
    rect m1 [expr {$xs - 0.145}] [expr {$y - 1.55}] [expr {$xs + 0.145}] [expr {$y - 0.85}]
    rect via1 [expr {$xs - 0.13}] [expr {$y - 1.45}] [expr {$xs + 0.13}] [expr {$y - 0.95}]
    jumper $source $xs [expr {$y - 1.2}]
    set yg [expr {$y + $side * ($hw + 1.3)}]
    rect m1 [expr {$xsw - 0.145}] [expr {$y + $side * ($hw + 0.2)}] [expr {$xsw + 0.145}] $yg
    pad $xsw $yg
    jumper FAST $xsw $yg
    set yfast($dev) $yg
    set yo [expr {$y - $side * ($hw + 0.39)}]
    rect m1 [expr {$xsw - 0.145}] $yo [expr {$xsw + 0.145}] [expr {$yo - $side * 0.25}]
    stack [expr {$rx1 - 0.5}] [expr {$y - 0.4}] $rx1 [expr {$y + 0.4}] m1 m3
}
track FAST 0 [expr {max($yfast(MFL), $yfast(MFT)) + 0.3}]

# RF STAGE
# M_SF, M_CG and the replica MREP in a row along the bottom, each in a guard ring. TANK joins the
# M_SF gate to the M_CG drain on a metal1 bar between the two rings, RES_A and TANK leave
# downwards on metal5, and CGS rises on a metal3 spine from the M_CG sources into the C_C bottom
# plate above.
set xrf [expr {$xsw + 2.5}]
set ym 11.0

set xsf [expr {$xrf + 6.0}]
set bbox [place msf $xsf $ym sky130::sky130_fd_pr__nfet_01v8 w [finger MSF] l [size MSF l] \
    nf [size MSF nf] guard 1 viagl 0 viagr 0 viagt 100 viagb 100]
lassign [ring $bbox] sfx1 sfy1 sfx2 sfy2
lassign [straps $xsf $ym MSF] sf0 sf1
set xtank [expr {$sfx2 + 0.4}]
gatebars $xsf $ym MSF [expr {$xtank + 0.6}]
set hwf [expr {[finger MSF] / 2.0}]
rect m1 $xtank [expr {$ym - $hwf - 0.39}] [expr {$xtank + 0.6}] [expr {$ym + $hwf + 0.39}]

# place, then slide so the ring clears the TANK bar
set bbox [place mcg 0 $ym sky130::sky130_fd_pr__nfet_01v8 w [finger MCG] l [size MCG l] \
    nf [size MCG nf] guard 1 viagl 0 viagr 0 viagt 100 viagb 100]
set xcg [expr {$xtank + 0.6 + 0.5 + 0.115 - [lindex [ring $bbox] 0]}]
set bbox [shift mcg $xcg]
lassign [ring $bbox] cgx1 cgy1 cgx2 cgy2
lassign [straps $xcg $ym MCG 1] cg0 cg1
set xvb [expr {$cgx2 + 0.4}]
gatebars $xcg $ym MCG [expr {$xvb + 0.6}]
set hwc [expr {[finger MCG] / 2.0}]
rect m1 $xvb 1.75 [expr {$xvb + 0.6}] [expr {$ym + $hwc + 0.39}]

# M_CG drain line (lower) across its ring to the TANK bar, and right to R_D
set ytl [list [expr {$ym - $hwc}] [expr {$ym - 0.15}]]
rect m2 [expr {$xtank - 0.05}] [lindex $ytl 0] [expr {$cg1 + 0.3}] [lindex $ytl 1]
rect via1 $xtank [expr {[lindex $ytl 0] + 0.1}] [expr {$xtank + 0.6}] [expr {[lindex $ytl 1] - 0.1}]

# R_D between TANK and VDD, beside the VB_CG bar
set xrd [expr {$xvb + 0.6 + 0.7 + [dict get $res RD w] / 2.0}]
set yrd1 [expr {($ym - $hwc + $ym - 0.15) / 2.0}]
lassign [resistor RD $xrd [expr {$yrd1 + [dict get $res RD l] / 2.0 + 1.0}]] yrd1 yrd2
set rdh [expr {[dict get $res RD w] / 2.0 - 0.3}]
rect m2 [expr {$cg1 + 0.3}] [lindex $ytl 0] [expr {$xrd + $rdh + 0.1}] [lindex $ytl 1]
rect via1 [expr {$xrd - $rdh}] [expr {$yrd1 - 0.7}] [expr {$xrd + $rdh}] [expr {$yrd1 + 0.7}]

# M_CG replica beside R_D, its gate and drain on VB_CG, its source into R_VB
set bbox [place mrep 0 $ym sky130::sky130_fd_pr__nfet_01v8 w [finger MREP] l [size MREP l] \
    nf 1 guard 1 viagl 0 viagr 0 viagt 100 viagb 0]
set xrep [expr {$xrd + [dict get $res RD w] / 2.0 + 0.6 - [lindex [ring $bbox] 0]}]
set bbox [shift mrep $xrep]
lassign [ring $bbox] rpx1 rpy1 rpx2 rpy2
set hwr [expr {[finger MREP] / 2.0}]
set yvb [expr {$ym + 0.5}]
rect m2 [expr {$xvb - 0.05}] [expr {$yvb - 0.25}] [expr {$xrep - 0.1}] [expr {$yvb + 0.25}]
rect via1 $xvb [expr {$yvb - 0.2}] [expr {$xvb + 0.6}] [expr {$yvb + 0.2}]
rect m1 [expr {$xrep - 0.385}] [expr {$yvb - 0.3}] [expr {$xrep - 0.095}] [expr {$ym + $hwr - 0.1}]
rect via1 [expr {$xrep - 0.37}] [expr {$yvb - 0.2}] [expr {$xrep - 0.11}] [expr {$yvb + 0.2}]
rect m1 [expr {$xrep - 0.355}] [expr {$ym + $hwr + 0.16}] [expr {$xrep + 0.145}] [expr {$ym + $hwr + 0.39}]
rect m1 [expr {$xrep - 0.355}] [expr {$ym + $hwr - 0.2}] [expr {$xrep - 0.125}] [expr {$ym + $hwr + 0.39}]
rect m1 [expr {$xrep - 0.145}] [expr {$ym - $hwr - 0.64}] [expr {$xrep + 0.145}] [expr {$ym - $hwr - 0.16}]

set yss {14.0 14.6}
set ydd {15.2 16.0}
set lrvb [dict get $res RVB l]
set xrvb [expr {$rpx2 + 0.085 + 0.5 + [dict get $res RVB w] / 2.0}]
lassign [resistor RVB $xrvb [expr {14.3 - $lrvb / 2.0 - 1.0}]] yvbr yvss
rect m1 [expr {$xrep + 0.125}] [expr {$ym - 0.8}] [expr {$xrvb + 0.2}] [expr {$ym - 0.4}]
rect m1 [expr {$xrvb - 0.2}] $yvbr [expr {$xrvb + 0.2}] [expr {$ym - 0.4}]
pad $xrvb $yvss

# VSS and VDD rails on metal2 across the row
set xss [expr {$sfx2 - 3.0}]
rect m2 $xss [lindex $yss 0] [expr {$xrvb + 0.45}] [lindex $yss 1]
# The ring ties stay on the ring's own metal1 height, clear of the gate bars below.
stack $xss [expr {[lindex $yss 0] + 0.05}] [expr {$xss + 2.0}] [expr {[lindex $yss 1] - 0.05}] m2 m3
foreach x [list [expr {$xss + 1.0}] $xcg] {
    set yr [expr {$ym + $hwf + 0.785}]
    rect m1 [expr {$x - 1.0}] [expr {$yr - 0.16}] [expr {$x + 1.0}] [expr {$yr + 0.16}]
    rect via1 [expr {$x - 0.95}] [expr {$yr - 0.13}] [expr {$x + 0.95}] [expr {$yr + 0.13}]
}
rect m1 [expr {$xrep - 0.3}] $rpy2 [expr {$xrep + 0.3}] [lindex $yss 1]
rect via1 [expr {$xrep - 0.25}] [expr {[lindex $yss 0] + 0.05}] [expr {$xrep + 0.25}] [expr {[lindex $yss 1] - 0.05}]
rect m1 [expr {$xrd - 1.0}] [expr {$yrd2}] [expr {$xrd + 1.0}] [lindex $ydd 1]
rect via1 [expr {$xrd - 0.9}] [expr {[lindex $ydd 0] + 0.1}] [expr {$xrd + 0.9}] [expr {[lindex $ydd 1] - 0.1}]
rect m2 [expr {$xsf - 4.5}] [expr {$ym + 0.15}] [expr {$xsf - 2.5}] [lindex $ydd 1]

# MVPD and MVP, common-centroid in one row
set xp0 [expr {$xrvb + [dict get $res RVB w] / 2.0 + 1.2}]
set hP [halfpairs 1 {MVP MVPD}]
set xpn [expr {$xp0 + [mirror_width MVP $hP 0]}]
set ptracks [dict create VDD [list [expr {$xpn + 1.0}] [expr {$xpn + 2.5}]] \
    PG_VB [list [expr {$xpn + 2.9}] [expr {$xpn + 3.5}]] VB_CG [list [expr {$xpn + 3.9}] [expr {$xpn + 4.5}]]]
set P [mirror tp $xp0 2.2 1 $hP "" {} {MVP MVPD} VDD $ptracks]
lassign [dict get $ptracks VDD] x1 x2
rect m1 $x1 0 $x2 [lindex $ydd 1]
rect via1 $x1 [expr {[lindex $ydd 0] + 0.05}] $x2 [expr {[lindex $ydd 1] - 0.05}]
rect m2 [expr {$xsf - 4.5}] [lindex $ydd 0] [expr {$x2 + 0.05}] [lindex $ydd 1]
lassign [dict get $ptracks PG_VB] x1 x2
rect m1 $x1 0.75 $x2 [dict get $P y1]
lassign [dict get $ptracks VB_CG] x1 x2
rect m1 $x1 1.75 $x2 [dict get $P y1]

# PG_VB and VB_CG from the channel along the bottom
foreach {net y} {PG_VB 1.0 VB_CG 2.0} {
    lassign [dict get $tracks $net] x1 x2
    lassign [dict get $ptracks $net] p1 p2
    rect m2 [expr {$x1 - 0.05}] [expr {$y - 0.25}] [expr {$p2 + 0.05}] [expr {$y + 0.25}]
    rect via1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect via1 $p1 [expr {$y - 0.2}] $p2 [expr {$y + 0.2}]
}
rect via1 $xvb 1.8 [expr {$xvb + 0.6}] 2.2

# RES_A and TANK down to metal5 at the bottom edge
set ylo [expr {$ym - $hwf + 0.1}]
stack [expr {$sf0 - 0.2}] $ylo [expr {$sf1 + 0.2}] [expr {$ym - 0.25}] m2 m5
rect m3 [expr {$sf0 - 0.25}] 1.0 [expr {$sf1 + 0.25}] [expr {$ym - 0.2}]
rect m5 [expr {$sf0 - 0.35}] 0 [expr {$sf1 + 0.35}] [expr {$ym - 0.1}]
lassign [dict get $tracks RES_A] x1 x2
set xra [expr {$plane_x2 + 0.5}]
rect m3 $xra 1.0 $sf0 4.5
stack $xra 1.5 $x2 4.0 m1 m3
stack [expr {$cg0 - 0.2}] [expr {$ym - $hwc + 0.1}] [expr {$cg1 + 0.2}] [expr {$ym - 0.25}] m2 m5
rect m5 [expr {$cg0 - 0.35}] 0 [expr {$cg1 + 0.35}] [expr {$ym - 0.1}]

# CGS spine over the M_CG sources
set spx1 [expr {$cg0 + 2.0}]
set spx2 [expr {$cg1 + 0.25}]
stack $spx1 [expr {$ym + 0.25}] [expr {$spx2 - 0.05}] [expr {$ym + $hwc - 0.1}] m2 m3

# TANK CAPACITOR AND C_S
# C_T sits left of the spine with its bottom plate contact turned away from it, and its top
# plate drops straight onto the M_CG drain stack. C_S sits right of the spine, its top plate
# bridged onto the spine.
set ctw [dict get $mim CT w]
set ctl [dict get $mim CT l]
set ctx2 [expr {$spx1 - 1.4}]
set ctcx [expr {$ctx2 - $ctw / 2.0}]
set capy1 17.0
set ctcy [expr {$capy1 + $ctl / 2.0}]
mimcap ct $ctcx $ctcy $ctw $ctl 1
rect m4 [expr {$cg0 - 1.8}] [expr {$ym - 0.2}] [expr {$ctx2 - 0.2}] [expr {$capy1 + 0.195}]
rect m3 [expr {$plane_x2 - 0.5}] [lindex $vband 0] [expr {$ctcx - $ctw / 2.0}] [lindex $vband 1]
rect m3 $xss [lindex $yss 0] [expr {$xss + 2.0}] [expr {$capy1 + 0.2}]

set csw [dict get $mim CS w]
set csl [dict get $mim CS l]
set csx1 [expr {$spx2 + 1.4}]
set cscx [expr {$csx1 + $csw / 2.0}]
set cscy [expr {$capy1 + $csl / 2.0}]
mimcap cs $cscx $cscy $csw $csl
rect m4 [expr {$spx1 + 0.2}] [expr {$cscy - 4.0}] [expr {$csx1 + 0.195}] [expr {$cscy + 4.0}]
rect via3 [expr {$spx1 + 0.3}] [expr {$cscy - 3.8}] [expr {$spx2 - 0.3}] [expr {$cscy + 3.8}]
rect m3 $csx1 [lindex $yss 0] [expr {$csx1 + 6.5}] $capy1
rect via2 [expr {$csx1 + 0.3}] [expr {[lindex $yss 0] + 0.05}] [expr {$csx1 + 6.2}] [expr {[lindex $yss 1] - 0.05}]
set cctop [expr {max($ctcy + $ctl / 2.0, $cscy + $csl / 2.0)}]

# COUPLING CAPACITOR C_C
# Four units in two rows over a shared CGS bottom plate. The left units are flipped so that
# every bottom plate contact faces outwards, and the top plates meet on a metal4 bar between
# the rows, which carries RES_B out to the right edge on metal5.
set ccw [dict get $mim CC w]
set ccl [dict get $mim CC l]
set ccx0 [expr {$xrf + 1.66 + $ccw / 2.0}]
set ccy0 [expr {$cctop + 2.0 + $ccl / 2.0}]
set ccpx [expr {$ccw + 2.0}]
set ccpy [expr {$ccl + 3.0}]
set n 0
foreach {col row} {0 0 1 0 0 1 1 1} {
    set cx [expr {$ccx0 + $col * $ccpx}]
    set cy [expr {$ccy0 + $row * $ccpy}]
    mimcap cc$n $cx $cy $ccw $ccl [expr {$col == 0}]
    plate $cx $cy $ccw $ccl [expr {$row == 0 ? "n" : "s"}] 1.5
    incr n
}
set xright [expr {$ccx0 + $ccpx + $ccw / 2.0 + 1.66 + 0.3}]
set ybus1 [expr {$ccy0 + $ccl / 2.0 + 0.6}]
set ybus2 [expr {$ccy0 + $ccpy - $ccl / 2.0 - 0.6}]
rect m4 [expr {$ccx0 - $ccw / 2.0 + 1.0}] $ybus1 $xright $ybus2
stack [expr {$ccx0 - $ccw / 2.0 + 1.5}] [expr {$ybus1 + 0.2}] [expr {$xright - 0.5}] [expr {$ybus2 - 0.2}] m4 m5
set ytop [expr {$ccy0 + $ccpy + $ccl / 2.0 + 0.2}]
rect m3 $xrf [expr {$ccy0 - $ccl / 2.0 - 0.2}] [expr {$xright - 0.3}] $ytop
rect m3 $spx1 [expr {$ym + 0.2}] $spx2 [expr {$ccy0 - $ccl / 2.0}]

# CGS track to the C_C plate in the free zones beside it
lassign [dict get $tracks CGS] x1 x2
foreach y $cgszones {
    if {$y < $ccy0 - $ccl / 2.0 || $y > $ytop} continue
    if {[llength [lmap yd $drops {expr {abs($yd - $y) < 1.5 ? $yd : [continue]}}]]} {error "CGS bar at $y meets a capacitor drop"}
    stack $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] m1 m3
    rect m3 $x1 [expr {$y - 0.5}] [expr {$xrf + 0.5}] [expr {$y + 0.5}]
}

# PORTS
lassign [dict get $ptracks VDD] x1 x2
pin VDD m1 $x1 0 $x2 0.6
pin VSS m3 0.4 1.8 3.0 3.5
pin TANK m5 [expr {$cg0 - 0.35}] 0 [expr {$cg1 + 0.35}] 1.6
pin RES_A m5 [expr {$sf0 - 0.35}] 0 [expr {$sf1 + 0.35}] 1.6
set ybm [expr {($ybus1 + $ybus2) / 2.0}]
rect m5 [expr {$xright - 6.0}] [expr {$ybm - 4.0}] $xright [expr {$ybm + 4.0}]
pin RES_B m5 [expr {$xright - 1.6}] [expr {$ybm - 4.0}] $xright [expr {$ybm + 4.0}]
foreach net {IB_LOOP ITUNE NG_LOOP NG_TUNE VB_CG PG_VB FAST IB_BASE} {
    lassign [dict get $tracks $net] x1 x2
    pin $net m1 $x1 0 $x2 0.6
}
box [um $spx1] [um [expr {$ym + 4.0}]] [um $spx2] [um [expr {$ym + 4.5}]]
label CGS c m3

# WRITE
# The GDS is written before the full DRC style is chosen, because with that style selected Magic
# leaves the resistor (RPM) layer out of the GDS.
select top cell
writeall force
gds write julbar_loop.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "julbar_loop: [drc list count total] DRC errors in Magic"
quit -noprompt
