drc off
snap internal
proc I {x} {expr {int(round($x * 200.0))}}
proc U {i} {expr {$i / 200.0}}
proc B {x0 y0 x1 y1} {
    box values [I [expr {min($x0,$x1)}]] [I [expr {min($y0,$y1)}]] [I [expr {max($x0,$x1)}]] [I [expr {max($y0,$y1)}]]
}
proc P {layers x0 y0 x1 y1} { B $x0 $y0 $x1 $y1; foreach l $layers {paint $l} }
# a via of the given type over a box, with both metals grown around it
array set VIA {mcon {li m1 0.0 0.06} via1 {m1 m2 0.0 0.06} via2 {m2 m3 0.04 0.065} via3 {m3 m4 0.06 0.065} via4 {m4 m5 0.19 0.31}}
proc V {type x0 y0 x1 y1} {
    global VIA
    lassign $VIA($type) lo hi glo ghi
    P $lo [expr {min($x0,$x1)-$glo}] [expr {min($y0,$y1)-$glo}] [expr {max($x0,$x1)+$glo}] [expr {max($y0,$y1)+$glo}]
    P $hi [expr {min($x0,$x1)-$ghi}] [expr {min($y0,$y1)-$ghi}] [expr {max($x0,$x1)+$ghi}] [expr {max($y0,$y1)+$ghi}]
    P $type $x0 $y0 $x1 $y1
}
# a square via stack centred at x y from metal a to metal b (1..5)
proc S {x y a b {s 0.4}} {
    set h [expr {$s / 2.0}]
    for {set m $a} {$m < $b} {incr m} {
        set t [lindex {- via1 via2 via3 via4} $m]
        set k [expr {$m == 4 ? 0.7 : $h}]
        V $t [expr {$x-$k}] [expr {$y-$k}] [expr {$x+$k}] [expr {$y+$k}]
    }
}
# vias over a plate, inset from its edge
proc Vfill {type x0 y0 x1 y1 {inset 0.2}} {
    V $type [expr {$x0+$inset}] [expr {$y0+$inset}] [expr {$x1-$inset}] [expr {$y1-$inset}]
}
proc plate {layers x0 y0 x1 y1} {
    set names {m1 m2 m3 m4 m5}
    foreach l $layers { P $l $x0 $y0 $x1 $y1 }
    for {set k 0} {$k < [llength $layers]-1} {incr k} {
        set lo [lindex $layers $k]; set m [lsearch $names $lo]
        Vfill [lindex {via1 via2 via3 via4} $m] $x0 $y0 $x1 $y1 [expr {$m == 3 ? 0.4 : 0.2}]
    }
}
proc bbox_of {} { select top cell; set b [box values]; select clear; return [lmap v $b {U $v}] }
proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} { getcell $cell v child 0 0 parent [I $x] [I $y] } else { getcell $cell child 0 0 parent [I $x] [I $y] }
}

# device cells
# MOS cell with gate contacts on one side only (top); min_effl stretches the finger pitch so that every
# finger has its own poly contact. Returns the measured diffusion box, finger pitch and gate-pad rows.
proc mos {cell name nf} {
    global D M
    set d $D($name)
    set gen [dict get $d gen]
    load $cell -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
        [list w [dict get $d w] l [dict get $d l] nf $nf m 1 guard 0 topc 1 botc 0 min_allc 0 min_effl 0.26]]
    sky130::sky130_fd_pr__${gen}_draw $p
    select top cell
    set bb [box values]
    select clear
    select area ndiff,ndiffc,pdiff,pdiffc,nfet,nfetlvt,pfet,pfetlvt
    set db [lmap v [select bbox] {U $v}]
    select clear
    box values [lindex $bb 0] [I [lindex $db 3]] [lindex $bb 2] [lindex $bb 3]
    select area m1
    set gb [lmap v [select bbox] {U $v}]
    select clear
    lassign $db x0 y0 x1 y1
    set M($cell) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 nf $nf pitch [expr {($x1-$x0-0.29)/$nf}] \
        g0 [expr {[lindex $gb 1]-$y1}] g1 [expr {[lindex $gb 3]-$y1}] w [expr {$y1-$y0}]]
}
proc passive {cell name} {
    global D M
    set d $D($name)
    set gen [dict get $d gen]
    load $cell -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${gen}_defaults] [list w [dict get $d w] l [dict get $d l] guard 0]]
    if {[string match cap* $gen]} { set p [dict merge $p {nx 1 ny 1}] }
    sky130::sky130_fd_pr__${gen}_draw $p
    set M($cell) [bbox_of]
}

# a placed MOS: diffusion from xl to the right, bottom at yd; flipped puts the gate pads below
proc put_mos {cell xl yd flip} {
    global M
    set m $M($cell)
    dict with m {}
    if {$flip} { place $cell [expr {$xl-$x0}] [expr {$yd+$y1}] 1 } else { place $cell [expr {$xl-$x0}] [expr {$yd-$y0}] }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$xl + 0.145 + $k*$pitch}] }
    if {$flip} { set gy [list [expr {$yd-$g1}] [expr {$yd-$g0}]] } else { set gy [list [expr {$yd+$w+$g0}] [expr {$yd+$w+$g1}]] }
    return [dict create xl $xl xr [expr {$xl+$x1-$x0}] yd $yd yt [expr {$yd+$w}] xs $xs gy $gy flip $flip nf $nf]
}

# p-tap ring (li on p+ tap) through the centre lines x0 y0 x1 y1
proc ptap_ring {x0 y0 x1 y1} { B $x0 $y0 $x1 $y1; sky130::subconn_guard_draw }
proc ntap_ring {x0 y0 x1 y1} {
    B $x0 $y0 $x1 $y1
    tech unlock *
    sky130::guard_ring_draw nsc nsd
    tech revert
}
# tie a ring's li to met1 at x y
proc ring_tie {x y} { V mcon [expr {$x-0.1}] [expr {$y-0.085}] [expr {$x+0.1}] [expr {$y+0.085}] }

