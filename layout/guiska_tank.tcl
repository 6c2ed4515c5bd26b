# floorplan, mirrored about x = 0 with lp west and ln east
# West to east: the lp spine, a column of MIMs with their top plates on lp, then a p-tap ring that holds the
# pull resistors and both trim units on the axis. MIM rows, north to south: tank, trim1, trim0, tap. lp and ln
# enter from the north edge; outp, outn, trim0, vss and trim1 leave from the south. The two trim units face
# each other in the ring, unit 0 from its south side and unit 1 from its north side.
source layout/primitives.tcl

# device table: one row for each matched set (p and n side, and both trim units)
set D(ctank)  {gen cap_mim_m3_1 w 8.15 l 8.15}          ;# xctankp, xctankn
set D(ctrim)  {gen cap_mim_m3_1 w 7.5 l 7.5}            ;# xctrim0p, xctrim0n, xctrim1p, xctrim1n
set D(ctap)   {gen cap_mim_m3_1 w 9.8 l 9.8}            ;# xctapp, xctapn
set D(switch) {gen nfet_01v8     w 5 l 0.15 nf 12}      ;# xswitchN (w per finger, 60 um in all)
set D(gate)   {gen nfet_01v8_lvt w 1 l 0.5  nf 1}       ;# xgateN
set D(leak)   {gen nfet_01v8_lvt w 1 l 0.15 nf 1}       ;# xleakN
set D(pull)   {gen res_high_po_0p35 w 0.35 l 60 seg 3}  ;# xpullNp, xpullNn: seg equal straight bars in series (odd)

# wires and clearances
set bus_w   7.0  ;# lp and ln spines, met3+met4, for the tank current of a few mA
set link_w  3.0  ;# met4 links of the tank caps' bottom plates to the far spine
set strap_w 2.0  ;# met3 straps of the trim caps' bottom plates to their switch
set out_w   2.0  ;# outp and outn, met3, as the macro's wire estimate
set mim_sp  1.2  ;# MIM edge to unrelated met3 (capm.11: 1.34 um from the capm, which the plate overhangs by 0.2)
set bar_p   0.8  ;# pull resistor bar pitch
set ring_m  0.9  ;# resistor bars to the ring
set out build/layout/guiska_tank.gds

# device cells; a MIM's bottom plate also comes up to met4 in a via3 strip at its east edge (V3)
foreach c {ctank ctrim ctap} {
    passive tk_$c $c
    select area via3
    set V3(tk_$c) [lmap v [select bbox] {U $v}]
    select clear
}
set seg [dict get $D(pull) seg]
if {$seg % 2 == 0} { error "pull: seg=$seg must be odd, so that the bars end on both sides of the ring" }
set D(bar) [dict replace $D(pull) l [expr {double([dict get $D(pull) l]) / $seg}]]
passive tk_bar bar
foreach n {switch gate leak} { mos tk_$n $n [dict get $D($n) nf] }

load guiska_tank -force
box values 0 0 0 0
# a box and its mirror image about x = 0
proc PM {layers x0 y0 x1 y1} { P $layers $x0 $y0 $x1 $y1; P $layers [expr {-$x0}] $y0 [expr {-$x1}] $y1 }

# trim units, in heights dy from their ring side: follower and leaker, drain bar (met2, to the p side),
# gate bus (met1), switch (gate pads toward the ring), source bar (met2, to the n side)
set mg $M(tk_gate); set ml $M(tk_leak); set ms $M(tk_switch)
set dg0 1.0
set db0 [expr {$dg0 + max([dict get $mg w] + [dict get $mg g1], [dict get $ml w] + [dict get $ml g1]) + 0.3}]
set db1 [expr {$db0 + 0.8}]
set ds0 [expr {$db1 + 0.6 + [dict get $ms g1]}]
set ds1 [expr {$ds0 + [dict get $ms w]}]
set dn0 [expr {$ds1 + 0.3}]
set dn1 [expr {$dn0 + 0.8}]
set dstrap [expr {($db0 + $dn1) / 2}]   ;# the trim caps' centre line and their straps
lassign $M(tk_bar) a0 b0 a1 b1
set hb [expr {$b1 - $b0}]
set ring_h [expr {max(2*$dn1 + 2.0, $hb + 2*$ring_m)}]
set ye(0) 0.0; set sg(0) 1; set ye(1) $ring_h; set sg(1) -1
set ymid [expr {$ring_h / 2}]
proc Y {u dy} { global ye sg; expr {$ye($u) + $sg($u)*$dy} }
# across: switch on the axis, legs from the straps down to its bars, pull resistor bars, ring, MIM columns
set sw_w [expr {[dict get $ms x1] - [dict get $ms x0]}]
set xlg [expr {$sw_w/2 + 0.8 + $strap_w/2}]
set xbar [expr {$xlg + $strap_w/2 + 1.0}]
set rx [expr {$xbar + (2*$seg - 1)*$bar_p + $a1 + $ring_m}]
set xi [expr {$rx + 1.0}]
set wg [expr {[dict get $mg x1] - [dict get $mg x0]}]
set wl [expr {[dict get $ml x1] - [dict get $ml x0]}]
set xg [expr {-($wg + 1.0 + $wl)/2}]    ;# follower, then the leaker 1 um east
set xk [expr {$xg + $wg + 1.0}]
set xt [expr {$xg - 0.6}]               ;# trim pin lane

# the met1 landing of a resistor bar's head at its end y
proc head {y} { global ymid; set d [expr {$y < $ymid ? 1 : -1}]; list [expr {$y+$d*0.02}] [expr {$y+$d*0.45}] }
proc unit {u} {
    global seg sg dg0 db0 db1 ds0 ds1 dn0 dn1 dstrap ymid hb b0 b1 sw_w xlg xbar bar_p strap_w xi xg xk xt M
    set s $sg($u)
    # switch: drain stripes to the drain bar on the ring's side, source stripes to the source bar beyond
    set r [put_mos tk_switch [expr {-$sw_w/2}] [expr {min([Y $u $ds0], [Y $u $ds1])}] [expr {$s > 0}]]
    set k 0
    foreach x [dict get $r xs] {
        if {$k % 2 == 0} { lassign [list [expr {$ds0+0.05}] [expr {$ds0+0.45}] $db1] a b e } \
        else { lassign [list [expr {$ds1-0.05}] [expr {$ds1-0.45}] $dn0] a b e }
        P via1 [expr {$x-0.13}] [Y $u $a] [expr {$x+0.13}] [Y $u $b]
        P m2 [expr {$x-0.13}] [Y $u $a] [expr {$x+0.13}] [Y $u $e]
        incr k
    }
    lassign [list [dict get $M(tk_switch) g0] [dict get $M(tk_switch) g1]] g0 g1
    P m1 [dict get $r xl] [Y $u [expr {$ds0-$g1-0.3}]] [dict get $r xr] [Y $u [expr {$ds0-$g0}]]
    P m2 [expr {-$xlg-$strap_w/2}] [Y $u $db0] [expr {$sw_w/2}] [Y $u $db1]
    P m2 [expr {-$sw_w/2}] [Y $u $dn0] [expr {$xlg+$strap_w/2}] [Y $u $dn1]
    # straps from the trim caps' bottom plates and legs to the bars: p side west to the drains, n side east
    foreach {sx c0 c1} [list -1 $db0 $db1 1 $dn0 $dn1] {
        set xc [expr {$sx*$xlg}]; set h [expr {$strap_w/2}]
        P m3 [expr {$sx*($xi+0.5)}] [Y $u [expr {$dstrap-$h}]] $xc [Y $u [expr {$dstrap+$h}]]
        P m3 [expr {$xc-$h}] [Y $u [expr {$dstrap}]] [expr {$xc+$h}] [Y $u [expr {($c0+$c1)/2}]]
        V via2 [expr {$xc-$h+0.1}] [Y $u [expr {$c0+0.04}]] [expr {$xc+$h-0.1}] [Y $u [expr {$c1-0.04}]]
    }
    # follower (drain and gate on trimN, source on the switch gate) and leaker (gate and source on vss)
    foreach {cell xl} [list tk_gate $xg tk_leak $xk] {
        set w [dict get $M($cell) w]
        set d($cell) [put_mos $cell $xl [expr {min([Y $u $dg0], [Y $u [expr {$dg0+$w}]])}] [expr {$s < 0}]]
        lassign [dict get $d($cell) xs] xa xb
        set xs [expr {$cell eq "tk_gate" ? $xa : $xb}]
        set p0 [expr {$dg0 + $w + [dict get $M($cell) g0]}]; set p1 [expr {$dg0 + $w + [dict get $M($cell) g1]}]
        # gate pad along its row to the stripe, and the stripe on to the row
        P m1 [expr {($xa+$xb)/2}] [Y $u $p0] $xs [Y $u $p1]
        P m1 [expr {$xs-0.13}] [Y $u [expr {$dg0+$w-0.3}]] [expr {$xs+0.13}] [Y $u $p1]
    }
    lassign [dict get $d(tk_gate) xs] ga gb
    lassign [dict get $d(tk_leak) xs] la lb
    set gy0 [Y $u [expr {$dg0+0.3}]]; set gy1 [Y $u [expr {$dg0+0.7}]]
    # switch gate: follower source to leaker drain, and between them to the gate bus; trimN west to its lane
    P m1 [expr {$gb-0.13}] $gy0 [expr {$la+0.13}] $gy1
    P m1 [expr {$xk-0.65}] $gy0 [expr {$xk-0.35}] [Y $u [expr {$ds0-$g0}]]
    P m1 [expr {$xt-0.26}] $gy0 [expr {$ga+0.13}] $gy1
    S $xt [Y $u [expr {$dg0+0.5}]] 1 3
    P m1 [expr {$lb-0.16}] [Y $u 0] [expr {$lb+0.16}] $gy1
    ring_tie $lb [Y $u 0]
    # pull resistors, p west and n east, each seg bars in series (one device to LVS): bar 0 starts at this
    # unit's ring side on its trim node, the bars join at alternate ends, and the last ends on vss at the far side
    set yb [expr {$ymid - ($b0+$b1)/2}]
    set near [expr {$s > 0 ? $ymid - $hb/2 : $ymid + $hb/2}]
    set far [expr {2*$ymid - $near}]
    foreach sx {-1 1} {
        for {set j 0} {$j < $seg} {incr j} {
            set x [expr {$sx*($xbar + ($u*$seg + $j)*$bar_p)}]
            place tk_bar $x $yb
            set xn [expr {$x + $sx*$bar_p}]
            if {$j == 0} {
                lassign [head $near] h0 h1
                V via1 [expr {$x-0.13}] $h0 [expr {$x+0.13}] $h1
                P m2 [expr {$x-0.2}] $h0 [expr {$x+0.2}] [Y $u $dstrap]
                V via2 [expr {$x-0.2}] [expr {[Y $u $dstrap]-0.2}] [expr {$x+0.2}] [expr {[Y $u $dstrap]+0.2}]
            }
            if {$j < $seg-1} {
                lassign [head [expr {$j % 2 ? $near : $far}]] h0 h1
                P m1 [expr {min($x,$xn)-0.13}] $h0 [expr {max($x,$xn)+0.13}] $h1
            } else {
                lassign [head $far] h0 h1
                P m1 [expr {$x-0.16}] $h1 [expr {$x+0.16}] [Y [expr {1-$u}] 0]
                ring_tie $x [Y [expr {1-$u}] 0]
            }
        }
    }
}
unit 0
unit 1
ptap_ring [expr {-$rx}] 0 $rx $ring_h

# MIM columns: inner edges at xi, the spine outside the widest; each cap's top plate tied to it on met4
set xsp 0
foreach c {ctank ctrim ctap} { set xsp [expr {max($xsp, $xi + [lindex $M(tk_$c) 2] - [lindex $M(tk_$c) 0] + $mim_sp)}] }
# a mirrored pair with its bbox bottom at y; returns the west cell's x and y, and the bbox bottom and top
proc mim_pair {c y} {
    global M xi xsp
    lassign $M($c) k0 l0 k1 l1
    set x [expr {-($xi + $k1)}]; set cy [expr {$y - $l0}]
    place $c $x $cy
    box values 0 0 0 0
    getcell $c h child 0 0 parent [I [expr {-$x}]] [I $cy]
    PM m4 [expr {-$xsp}] [expr {$cy+$l0+0.2}] [expr {$x+$k0+0.9}] [expr {$cy+$l1-0.2}]
    return [list $x $cy $y [expr {$cy+$l1}]]
}
lassign $M(tk_ctrim) k0 l0 k1 l1
set t0 [mim_pair tk_ctrim [expr {[Y 0 $dstrap] - ($l1-$l0)/2}]]
set t1 [mim_pair tk_ctrim [expr {[Y 1 $dstrap] - ($l1-$l0)/2}]]
lassign $M(tk_ctap) k0 l0 k1 l1
set ytap [expr {[lindex $t0 2] - $mim_sp - ($l1 - $l0)}]
lassign [mim_pair tk_ctap $ytap] xtap
set ysouth [expr {$ytap - 1.5}]
PM m3 [expr {$xtap+($k0+$k1-$out_w)/2}] $ysouth [expr {$xtap+($k0+$k1+$out_w)/2}] [expr {$ytap+0.5}]

# tank pair and its crossing: the west cap's bottom plate (ln) rises on met4 from its strip to a bridge above
# the row, east to the ln spine; the east cap's (lp), turned by half a turn, falls to a bridge below, west to lp
set ylpb [expr {max([lindex $t1 3], $ring_h) + 0.6}]   ;# clear of the ring, so that lp passes over no trim wiring
set yb0 [expr {$ylpb + $link_w + 0.6}]
lassign [mim_pair tk_ctank $yb0] xtk cyt - yt1
lassign $V3(tk_ctank) v0 v1 v2 v3
set xl0 [expr {$xtk + $v0 - 0.08}]
set yln [expr {$yt1 + 0.6}]
P m4 $xl0 [expr {$cyt+$v1-0.08}] [expr {$xl0+$link_w}] [expr {$yln+$link_w}]
P m4 $xl0 $yln [expr {$xsp+$bus_w/2}] [expr {$yln+$link_w}]
P m4 [expr {-$xl0}] [expr {$cyt+$v3+0.08}] [expr {-$xl0-$link_w}] $ylpb
P m4 [expr {-$xl0}] $ylpb [expr {-$xsp-$bus_w/2}] [expr {$ylpb+$link_w}]
set ynorth [expr {$yln + $link_w + 1.0}]
plate {m3 m4} [expr {-$xsp-$bus_w}] $ytap [expr {-$xsp}] $ynorth
plate {m3 m4} $xsp $ytap [expr {$xsp+$bus_w}] $ynorth

# pins to the south edge on met3: trim0 (its lane straight down), vss from the ring, trim1 (jogging east
# between the units); vss ties the ring at the axis
ring_tie 0 0
S 0 0 1 3
P m3 -0.2 $ysouth 0.2 0
P m3 [expr {$xt-0.2}] $ysouth [expr {$xt+0.2}] [Y 0 [expr {$dg0+0.5}]]
P m3 [expr {$xt-0.2}] [Y 1 [expr {$dg0+0.5}]] [expr {$xt+0.2}] [expr {$ymid-0.2}]
P m3 [expr {$xt-0.2}] [expr {$ymid-0.2}] [expr {-$xt+0.2}] [expr {$ymid+0.2}]
P m3 [expr {-$xt-0.2}] $ysouth [expr {-$xt+0.2}] [expr {$ymid+0.2}]

# ports, on metal in the top cell
set xo [expr {$xtap+($k0+$k1)/2}]
set ys [expr {$ysouth+0.2}]
set i 1
foreach {n x y} [list lp [expr {-$xsp-$bus_w/2}] [expr {$ynorth-1.0}] ln [expr {$xsp+$bus_w/2}] [expr {$ynorth-1.0}] \
        outp $xo $ys outn [expr {-$xo}] $ys trim0 $xt $ys trim1 [expr {-$xt}] $ys vss 0 $ys] {
    B $x $y $x $y
    label $n c m3
    port make $i
    incr i
}

select top cell
puts "guiska_tank bbox (um): [bbox_of]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
