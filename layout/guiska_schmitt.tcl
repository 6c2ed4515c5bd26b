# device table
# MOS: generator, finger width w, length l, fingers nf (the schematic's w is nf fingers of this width)
set D(xmn1) {gen nfet_01v8      w 5   l 0.15 nf 2}
set D(xmn2) {gen nfet_01v8      w 5   l 0.15 nf 1}
set D(xmn3) {gen nfet_g5v0d10v5 w 6   l 0.5  nf 1}
set D(xbn1) {gen nfet_01v8      w 3   l 0.15 nf 2}
set D(xbn2) {gen nfet_01v8      w 7.5 l 0.15 nf 4}
set D(xmp1) {gen pfet_01v8      w 6   l 0.2  nf 2}
set D(xmp2) {gen pfet_01v8      w 6   l 0.15 nf 1}
set D(xmp3) {gen pfet_g5v0d10v5 w 6   l 0.5  nf 1}
set D(xbp1) {gen pfet_01v8_hvt  w 10  l 0.15 nf 2}
set D(xbp2) {gen pfet_01v8_hvt  w 6   l 0.15 nf 4}

# connections: the net of the first, third, ... stripe from the west, the gate, and the net of the others
set C(xmn1) {vss din x}
set C(xmn2) {x din t}
set C(xmn3) {vdd t x}
set C(xbn1) {vss t u}
set C(xbn2) {vss u sb}
set C(xmp1) {vdd din y}
set C(xmp2) {y din t}
set C(xmp3) {y t vss}
set C(xbp1) {vdd t u}
set C(xbp2) {vdd u sb}

# floorplan, west to east: each column has its NMOS under the channel and its PMOS over it
set columns {{xmn1 xmp1} {xmn2 xmp2} {xmn3 xmp3} {xbn1 xbp1} {xbn2 xbp2}}
# the output stage's stripes carry sb's current, so they have met2 over their whole length
set output {xbn2 xbp2}
# stack nodes, on a strap at their row's far end
set straps {x m2 y m2}
# channel middle: a met1 arm takes each gate net's drains to its gates
set arms {din m1 t m1 u m1 sb m1}

# spacings and wide wires
# The rails and the sb strap carry the buffer's peak of a few mA, sized at 0.65 mA/um on met1 and met2 and
# 1.5 mA/um on met3, the estimates used in guiska_core.
set gap      0.6   ;# between columns in one nwell
set well_lv  0.2   ;# nwell past thin p diffusion
set well_mv  0.35  ;# nwell past thick-oxide p diffusion
set well_sp  2.0   ;# a thick-oxide nwell to any other nwell (nwell.8)
set rail_h   2.0   ;# vdd and vss rails, met1+met2+met3
set rail_gap 0.5   ;# tallest diffusion to its rail
set sb_h     2.0   ;# sb strap, met3
set out build/layout/guiska_schmitt.gds

source layout/primitives.tcl

proc thick {name} { global D; string match *g5v0* [dict get $D($name) gen] }
proc lmin {values} { tcl::mathfunc::min {*}$values }
proc lmax {values} { tcl::mathfunc::max {*}$values }

# device cells
foreach name [array names D] {
    mos gs_$name $name [dict get $D($name) nf]
}

load guiska_schmitt -force
box values 0 0 0 0

# channel
# NMOS diffusion tops are at y = 0 and PMOS bottoms at y = ch, with the gate pads facing the channel. It holds
# the two rows of gate buses and the arms between them.
set g1 [lmax [lmap name [array names D] {dict get $M(gs_$name) g1}]]
set ch [expr {2*($g1+0.2)+0.4}]
set ym [expr {$ch/2}]

# columns
# A thick-oxide PMOS has an nwell of its own, well_sp clear of the thin wells beside it.
set x 0
set prev {}
set wells {}
foreach col $columns {
    lassign $col n p
    set apart [expr {$prev ne "" && ([thick $p] || [thick $prev])}]
    if {$prev ne ""} { set x [expr {$x + ($apart ? $well_lv+$well_sp+$well_mv : $gap)}] }
    set Q($n) [put_mos gs_$n $x [expr {-[dict get $M(gs_$n) w]}] 0]
    set Q($p) [put_mos gs_$p $x $ch 1]
    set x [expr {max([dict get $Q($n) xr], [dict get $Q($p) xr])}]
    set margin [expr {[thick $p] ? $well_mv : $well_lv}]
    if {$prev eq "" || $apart} {
        lappend wells [list [expr {[dict get $Q($p) xl]-$margin}] [expr {$x+$margin}] [thick $p]]
    } else {
        lset wells end 1 [expr {$x+$margin}]
    }
    set prev $p
}
# the west edge leaves room for din's gate bar
set xw [expr {-$gap}]
set xe [lindex $wells end 1]

# rails and taps
set wn [lmax [lmap col $columns {dict get $M(gs_[lindex $col 0]) w}]]
set wp [lmax [lmap col $columns {dict get $M(gs_[lindex $col 1]) w}]]
set vss1 [expr {-$wn-$rail_gap}]
set vdd0 [expr {$ch+$wp+$rail_gap}]
set RAIL(vss) [expr {$vss1-$rail_h/2}]
set RAIL(vdd) [expr {$vdd0+$rail_h/2}]
plate {m1 m2 m3} $xw [expr {$vss1-$rail_h}] $xe $vss1
plate {m1 m2 m3} $xw $vdd0 $xe [expr {$vdd0+$rail_h}]
tap_row psc psd [expr {$xw+0.5}] [expr {$xe-0.5}] $RAIL(vss)
foreach well $wells {
    lassign $well x0 x1 mv
    P nwell $x0 [expr {$ch-$g1-0.3}] $x1 [expr {$vdd0+$rail_h}]
    tap_row [expr {$mv ? "mvnsc" : "nsc"}] [expr {$mv ? "mvnsd" : "nsd"}] [expr {$x0+0.5}] [expr {$x1-0.5}] $RAIL(vdd)
}

# stripes
# Rail stripes run to their own rail on met1, the other rail's stripes up a met3 riser, stack nodes to
# their strap and the rest to the channel middle on met2.
proc stripes {name} {
    global Q C
    lassign $C($name) first gate other
    set k 0
    lmap x [dict get $Q($name) xs] { if {[incr k] % 2} { list $x $first } else { list $x $other } }
}
# Magic wants more met1 past a via1's ends than the PMOS stripes give, so the via brings its own.
proc stripe_via {x y0 y1} {
    via_column via1 $x 0.13 $y0 $y1
    column m1 $x 0.13 [expr {min($y0,$y1)-0.06}] [expr {max($y0,$y1)+0.06}]
}
proc wire_device {name own far s yc full} {
    global Q RAIL ym straps strap_x column_x
    set yf [expr {$s < 0 ? [dict get $Q($name) yd] : [dict get $Q($name) yt]}]
    set ya [expr {$yc+$s*0.3}]
    set yb [expr {$full ? $yf-$s*0.3 : $yc+$s*0.7}]
    foreach stripe [stripes $name] {
        lassign $stripe x net
        if {[dict exists $straps $net]} {
            lappend strap_x($net) [list $x $yf $s]
        } elseif {$net eq $own} {
            column m1 $x 0.13 [expr {$yf-$s*0.3}] $RAIL($own)
            if {$full} { stripe_via $x $ya $yb; column m2 $x 0.19 $ya $RAIL($own) }
        } elseif {$net eq $far} {
            stripe_via $x $ya [expr {$yc+$s*0.7}]
            via_column via2 $x 0.14 $ya [expr {$yc+$s*0.7}]
            column m3 $x 0.2 $ya $RAIL($far)
        } else {
            stripe_via $x $ya $yb
            column m2 $x 0.19 $yb [expr {$ym-$s*0.2}]
            lappend column_x($net) $x
        }
    }
}
foreach col $columns {
    lassign $col n p
    wire_device $n vss vdd -1 0 [expr {$n in $output}]
    wire_device $p vdd vss 1 $ch [expr {$p in $output}]
}

# stack node straps, level with the far end of their shortest stripe
foreach {net layer} $straps {
    set xs [lsort -real [lmap e $strap_x($net) {lindex $e 0}]]
    set s [lindex $strap_x($net) 0 2]
    set yf [lindex [lsort -real [lmap e $strap_x($net) {lindex $e 1}]] [expr {$s < 0 ? "end" : 0}]]
    set y0 [expr {$yf-$s*0.3}]
    set y1 [expr {$yf-$s*0.7}]
    foreach x $xs {
        stripe_via $x $y0 $y1
        if {$layer eq "m3"} { via_column via2 $x 0.14 $y0 $y1 }
    }
    P $layer [expr {[lindex $xs 0]-0.21}] $y0 [expr {[lindex $xs end]+0.21}] $y1
}

# gates and arms
# The devices of a row that share a gate net share a met1 bus, as tall as their pads, from a bar in the gap
# west of the first device to the last gate. The bar crosses the channel to the other row's bus.
foreach {net layer} $arms {
    set drains [expr {[info exists column_x($net)] ? $column_x($net) : {}}]
    set xs $drains
    set gates [lmap col $columns {expr {$net in [list [lindex $C([lindex $col 0]) 1] [lindex $C([lindex $col 1]) 1]]}}]
    if {$layer eq "m1" && 1 in $gates} {
        foreach {row side} {0 top 1 bot} {
            set gated [lmap col $columns {expr {[lindex $C([lindex $col $row]) 1] eq $net}}]
            if {![regexp {^0*1+0*$} [join $gated ""]]} { error "$net: its gates are not neighbours in the floorplan" }
            set names [lmap col $columns gate $gated {if {!$gate} continue; lindex $col $row}]
            set last [lindex $names end]
            set bar [expr {[dict get $Q([lindex $names 0]) xl]-$gap/2}]
            set gy($side) [list [lmin [lmap name $names {lindex [dict get $Q($name) gy] 0}]] \
                [lmax [lmap name $names {lindex [dict get $Q($name) gy] 1}]]]
            P m1 [expr {$bar-0.15}] [lindex $gy($side) 0] \
                [expr {[lindex [dict get $Q($last) xs] end]-[dict get $M(gs_$last) pitch]/2+0.15}] [lindex $gy($side) 1]
        }
        column m1 $bar 0.15 [lindex $gy(top) 0] [lindex $gy(bot) 1]
        lappend xs $bar
    }
    if {$net eq "din"} { lappend xs [expr {$xw+0.2}] }
    P $layer [expr {[lmin $xs]-0.2}] [expr {$ym-0.2}] [expr {[lmax $xs]+0.2}] [expr {$ym+0.2}]
    set via [expr {$layer eq "m1" ? "via1" : "via2"}]
    foreach x $drains { V $via [expr {$x-0.14}] [expr {$ym-0.14}] [expr {$x+0.14}] [expr {$ym+0.14}] }
}

# sb strap, from the output stripes to the east edge
# It runs over the pull-down rather than the channel, so that it stays clear of the arms.
set sb0 [expr {-0.3-$sb_h}]
P m3 [expr {[lmin $column_x(sb)]-0.2}] $sb0 $xe -0.3
foreach x $column_x(sb) { via_column via2 $x 0.14 [expr {$sb0+0.1}] -0.4 }

# ports, at the west and east edges, clear of the rails' via fill
set i 0
set xl [expr {$xw+0.1}]
set xr [expr {$xe-0.1}]
foreach {name layer x y} [list din m1 $xl $ym sb m3 $xr [expr {$sb0+$sb_h/2}] \
        vdd m3 $xr $RAIL(vdd) vss m3 $xr $RAIL(vss)] {
    B $x $y $x $y
    label $name c $layer
    port make [incr i]
}

puts "guiska_schmitt bbox (um): [bbox_of]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
