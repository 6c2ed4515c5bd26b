drc off
snap internal

# boxes, in um on the 5 nm grid
proc I {x} {expr {int(round($x * 200.0))}}
proc U {i} {expr {$i / 200.0}}
proc B {x0 y0 x1 y1} {
    box values [I [expr {min($x0,$x1)}]] [I [expr {min($y0,$y1)}]] [I [expr {max($x0,$x1)}]] [I [expr {max($y0,$y1)}]]
}
proc P {layers x0 y0 x1 y1} { B $x0 $y0 $x1 $y1; foreach l $layers {paint $l} }
# a vertical strip of half-width hw centred on x
proc column {layers x hw y0 y1} { P $layers [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }

# vias, with both metals grown around the cut
array set VIA {mcon {li m1 0.0 0.06} via1 {m1 m2 0.0 0.06} via2 {m2 m3 0.04 0.065} via3 {m3 m4 0.06 0.065} via4 {m4 m5 0.19 0.31}}
proc V {type x0 y0 x1 y1} {
    global VIA
    lassign $VIA($type) lo hi glo ghi
    lassign [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] x0 y0 x1 y1
    P $lo [expr {$x0-$glo}] [expr {$y0-$glo}] [expr {$x1+$glo}] [expr {$y1+$glo}]
    P $hi [expr {$x0-$ghi}] [expr {$y0-$ghi}] [expr {$x1+$ghi}] [expr {$y1+$ghi}]
    P $type $x0 $y0 $x1 $y1
}
proc via_column {type x hw y0 y1} { V $type [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1 }
# a square via stack centred at x y from metal a to metal b (1..5)
proc S {x y a b {s 0.4}} {
    for {set m $a} {$m < $b} {incr m} {
        set k [expr {$m == 4 ? 0.7 : $s / 2.0}]
        V [lindex {- via1 via2 via3 via4} $m] [expr {$x-$k}] [expr {$y-$k}] [expr {$x+$k}] [expr {$y+$k}]
    }
}
proc Vfill {type x0 y0 x1 y1 {inset 0.2}} {
    V $type [expr {$x0+$inset}] [expr {$y0+$inset}] [expr {$x1-$inset}] [expr {$y1-$inset}]
}

# plates: a stack of metals joined by vias over their whole area
proc plate {layers x0 y0 x1 y1} {
    P $layers $x0 $y0 $x1 $y1
    foreach lo [lrange $layers 0 end-1] {
        set m [lsearch {m1 m2 m3 m4 m5} $lo]
        Vfill [lindex {via1 via2 via3 via4} $m] $x0 $y0 $x1 $y1 [expr {$m == 3 ? 0.4 : 0.2}]
    }
}

# generator cells
proc bbox_of {} { select top cell; set b [box values]; select clear; return [lmap v $b {U $v}] }
# a true flip mirrors the cell top to bottom; an orientation such as 90 is passed on to getcell
proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {[string is boolean -strict $flip]} { set orient [expr {$flip ? "v" : ""}] } else { set orient $flip }
    getcell $cell {*}$orient child 0 0 parent [I $x] [I $y]
}

# A MOS cell has its gate contacts on the top side only. min_effl stretches the finger pitch so that
# every finger gets its own poly contact.
proc mos {cell name nf} {
    global D M
    set d $D($name)
    set gen [dict get $d gen]
    load $cell -force
    box values 0 0 0 0
    # thick-oxide cells have their own diffusion layers and take no contact-spacing options
    if {[string match *g5v0* $gen]} {
        set extra {}
        set layers mvndiff,mvndc,mvpdiff,mvpdc,mvnfet,mvpfet
    } else {
        set extra {min_allc 0 min_effl 0.26}
        set layers ndiff,ndiffc,pdiff,pdiffc,nfet,nfetlvt,pfet,pfetlvt
    }
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] \
        [list w [dict get $d w] l [dict get $d l] nf $nf m 1 guard 0 topc 1 botc 0] $extra]
    lassign [bbox_of] cx0 cy0 cx1 cy1
    select area $layers
    lassign [lmap v [select bbox] {U $v}] x0 y0 x1 y1
    select clear
    B $cx0 $y1 $cx1 $cy1
    select area m1
    lassign [lmap v [select bbox] {U $v}] gx0 g0 gx1 g1
    select clear
    set M($cell) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 nf $nf pitch [expr {($x1-$x0-0.29)/$nf}] \
        g0 [expr {$g0-$y1}] g1 [expr {$g1-$y1}] w [expr {$y1-$y0}]]
}
proc passive {cell name} {
    global D M
    set d $D($name)
    set gen [dict get $d gen]
    load $cell -force
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${gen}_defaults] [list w [dict get $d w] l [dict get $d l] guard 0]]
    # a MIM row may give an array of nx by ny units
    if {[string match cap* $gen]} { set p [dict merge $p {nx 1 ny 1} [dict filter $d key nx ny]] }
    sky130::sky130_fd_pr__${gen}_draw $p
    set M($cell) [bbox_of]
}

# A placed MOS has its diffusion from xl to the east and its bottom at yd. Flipped, its gate pads are
# below. Returns the stripe centres xs (drain, source, drain, ...) and the gate-pad rows gy.
proc put_mos {cell xl yd flip} {
    global M
    dict with M($cell) {}
    if {$flip} { place $cell [expr {$xl-$x0}] [expr {$yd+$y1}] 1 } else { place $cell [expr {$xl-$x0}] [expr {$yd-$y0}] }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$xl + 0.145 + $k*$pitch}] }
    if {$flip} { set gy [list [expr {$yd-$g1}] [expr {$yd-$g0}]] } else { set gy [list [expr {$yd+$w+$g0}] [expr {$yd+$w+$g1}]] }
    return [dict create xl $xl xr [expr {$xl+$x1-$x0}] yd $yd yt [expr {$yd+$w}] xs $xs gy $gy flip $flip nf $nf]
}

# met1 gate bus over a pad row from xa to xb, grown away from the device (side top or bot); returns its y range
proc gate_bus {gy xa xb side} {
    lassign $gy g0 g1
    if {$side eq "top"} { set y0 $g0; set y1 [expr {$g1+0.3}] } else { set y0 [expr {$g0-0.3}]; set y1 $g1 }
    P m1 $xa $y0 $xb $y1
    return [list $y0 $y1]
}
# via1 on each stripe at xs and a met2 strap along them, east to lx
proc strap {xs y0 y1 lx} {
    foreach x $xs { column via1 $x 0.13 $y0 $y1 }
    P m2 [expr {[lindex $xs 0]-0.13}] $y0 [expr {$lx+0.2}] $y1
}

# met1 heads at the two ends of a placed resistor (bb is its cell's bbox), bottom head first;
# turned 1 for a cell placed at 90, whose heads are then west and east
proc res_heads {x y bb {turned 0}} {
    lassign $bb a0 b0 a1 b1
    set hw [expr {max(0.13, ($a1-$a0)/2 - 0.05)}]
    set heads {}
    foreach {h0 h1} [list [expr {$b0+0.02}] [expr {$b0+0.45}] [expr {$b1-0.45}] [expr {$b1-0.02}]] {
        if {$turned} {
            lappend heads [list [expr {$x+$h0}] [expr {$y-$hw}] [expr {$x+$h1}] [expr {$y+$hw}]]
        } else {
            lappend heads [list [expr {$x-$hw}] [expr {$y+$h0}] [expr {$x+$hw}] [expr {$y+$h1}]]
        }
    }
    return $heads
}

# rings through the centre lines x0 y0 x1 y1, li on the tap
proc ptap_ring {x0 y0 x1 y1} { B $x0 $y0 $x1 $y1; sky130::subconn_guard_draw }
proc ntap_ring {x0 y0 x1 y1} {
    B $x0 $y0 $x1 $y1
    tech unlock *
    sky130::guard_ring_draw nsc nsd
    tech revert
}
# tie a ring's li to met1 at x y
proc ring_tie {x y} { V mcon [expr {$x-0.1}] [expr {$y-0.085}] [expr {$x+0.1}] [expr {$y+0.085}] }
# p-tap ring around a row of MOS cells, with every stripe and gate pad of its dummies tied to it on met1;
# r holds the row's diffusion top yt and its dummies as {xl xr} pairs
proc row_ring {r ybot ytop} {
    set dummies [dict get $r dummies]
    set x0 [expr {[lindex $dummies 0 0]-0.8}]
    set x1 [expr {[lindex $dummies end 1]+0.8}]
    ptap_ring $x0 $ybot $x1 $ytop
    foreach d $dummies {
        lassign $d xl xr
        P m1 $xl [expr {[dict get $r yt]-0.6}] $xr [expr {$ytop+0.145}]
        ring_tie [expr {($xl+$xr)/2}] $ytop
    }
    return [list $x0 $ybot $x1 $ytop]
}

# tap rows
# a tap strip of contact type ctype on diffusion dtype along the centre line x0..x1 at y, tied to met1
proc tap_row {ctype dtype x0 x1 y} {
    tech unlock *
    P li [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x1+0.085}] [expr {$y+0.085}]
    P $ctype [expr {$x0+0.215}] [expr {$y-0.085}] [expr {$x1-0.215}] [expr {$y+0.085}]
    P $dtype [expr {$x0-0.085}] [expr {$y-0.085}] [expr {$x1+0.085}] [expr {$y+0.085}]
    tech revert
    V mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
}
