# floorplan, mirrored about x = 0 with lp west and ln east
# West to east: the lp spine, a column of MIMs with their top plates on lp, then a p-tap ring that holds the
# pull resistors and both trim units on the axis. MIM rows, north to south: tank, trim1, trim0, tap. lp and ln
# enter from the north edge and the spines run down to the south edge, from which every other pin leaves. The
# two trim units face each other in the ring, unit 0 from its south side and unit 1 from its north side.
# Under each tap cap stands its side of the polarity crossover, with the control under both sides.
source layout/primitives.tcl

# device table: one row for each matched set (p and n side, and both trim units)
set D(ctank)  {gen cap_mim_m3_1 w 8.15 l 8.15}          ;# xctankp, xctankn
set D(ctrim)  {gen cap_mim_m3_1 w 7.5 l 7.5}            ;# xctrim0p, xctrim0n, xctrim1p, xctrim1n
set D(ctap)   {gen cap_mim_m3_1 w 9.8 l 9.8}            ;# xctapp, xctapn
set D(switch) {gen nfet_01v8     w 5 l 0.15 nf 12}      ;# xswitchN (w per finger, 60 um in all)
set D(gate)   {gen nfet_01v8_lvt w 1 l 0.5  nf 1}       ;# xgateN
set D(leak)   {gen nfet_01v8_lvt w 1 l 0.15 nf 1}       ;# xleakN
set D(pull)   {gen res_high_po_0p35 w 0.35 l 60 seg 3}  ;# xpullNp, xpullNn: seg equal straight bars in series (odd)
set D(bleed)  {gen res_high_po_0p35 w 0.35 l 7.5}       ;# xbleedp, xbleedn
set D(cross)  {gen nfet_01v8_lvt w 5 l 0.15 nf 8}       ;# xstraightp, xstraightn, xcrossp, xcrossn (40 um)
set D(polan)  {gen nfet_01v8     w 0.42 l 0.15 nf 1}    ;# xpolan
set D(polap)  {gen pfet_01v8_hvt w 0.55 l 0.5 nf 1}     ;# xpolap
set D(polbn)  {gen nfet_01v8     w 2 l 0.15 nf 1}       ;# xpolbn
set D(polbp)  {gen pfet_01v8_hvt w 4 l 0.15 nf 1}       ;# xpolbp
set D(polcn)  {gen nfet_01v8     w 2 l 0.15 nf 1}       ;# xpolcn
set D(polcp)  {gen pfet_01v8_hvt w 4 l 0.15 nf 1}       ;# xpolcp
set D(rail)   {gen nfet_01v8_lvt w 5 l 0.5 nf 4}        ;# xrail (20 um); xrailleak is a leak
set D(res)    {gen nfet_01v8     w 10 l 20 nf 2}        ;# xreservoir (20 um)
set D(drivep) {gen pfet_01v8_lvt w 4 l 0.35 nf 4}       ;# xdrivelp, xdrivehp (16 um)
set D(driven) {gen nfet_01v8     w 3 l 0.15 nf 2}       ;# xdriveln, xdrivehn (two 3 um fingers, m=2 in the netlist)

# wires and clearances
set bus_w   7.0  ;# lp and ln spines, met3+met4, for the tank current of a few mA
set link_w  3.0  ;# met4 links of the tank caps' bottom plates to the far spine
set strap_w 2.0  ;# met3 straps of the trim caps' bottom plates to their switch
set out_w   2.0  ;# outp and outn, met3, as the macro's wire estimate
set mim_sp  1.2  ;# MIM edge to unrelated met3 (capm.11: 1.34 um from the capm, which the plate overhangs by 0.2)
set bar_p   0.8  ;# pull resistor bar pitch
set ring_m  0.9  ;# resistor bars to the ring
set lane_w  1.5  ;# feed straps and their lanes U and V, met2
set bus_sp  0.4  ;# between the crossover's gate buses
set ch      2.4  ;# control channel, PMOS bottoms over NMOS tops
set col_gap 1.6  ;# between control columns
set bar_m   0.5  ;# a control column's gate bar to its devices
set xtr     5.5  ;# trim0 and trim1 through the crossover and control, met4
set xdrv    6.0  ;# driver centres
set xdrop   14.0 ;# feed drops, between the control and the crossover rings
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
passive tk_bleed bleed
foreach n {switch gate leak cross polan polap polbn polbp polcn polcp rail res drivep driven} { mos tk_$n $n [dict get $D($n) nf] }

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
set xs0 [expr {-($xtap+($k0+$k1)/2)}]

# crossover, under each tap cap: the straight switch (pads down) over the crossed one (pads up), with the gate
# buses between them and across the axis. Odd stripes are the tap, strapped over the outer halves and joined by
# the tap cap's met3 drop; even stripes are the feed, strapped over the inner halves, and these straps run on
# to the axis as the lanes U (straight) and V (crossed). The tap's bleed resistor stands outside the switches
# in the same ring, its head on the upper tap strap and its foot on the ring.
set mc $M(tk_cross)
set cw [expr {[dict get $mc x1]-[dict get $mc x0]}]
set cg0 [dict get $mc g0]; set cg1 [dict get $mc g1]
set r1t [expr {$ytap-$ring_m-1.0}]
set r1d [expr {$r1t-[dict get $mc w]}]
set gl [list [expr {$r1d-$cg1-0.3}] [expr {$r1d-$cg0}]]
set r2t [expr {[lindex $gl 0]-$bus_sp-$cg1-0.3}]
set gh [list [expr {$r2t+$cg0}] [expr {$r2t+$cg1+0.3}]]
set r2d [expr {$r2t-[dict get $mc w]}]
set U [list [expr {$r1d+0.3}] [expr {$r1d+0.3+$lane_w}]]
set V [list [expr {$r2t-0.3-$lane_w}] [expr {$r2t-0.3}]]
set T1 [list [expr {$r1t-0.3-$lane_w}] [expr {$r1t-0.3}]]
set T2 [list [expr {$r2d+0.3}] [expr {$r2d+0.3+$lane_w}]]
set xsi [expr {$xs0-$cw/2-0.8}]
lassign $M(tk_bleed) e0 f0 e1 f1
set xbl [expr {$xs0+$cw/2+1.0-$e0}]
set xso [expr {$xbl+$e1+$ring_m}]
foreach s {-1 1} {
    set xl [expr {$s*$xs0-$cw/2}]
    foreach {yd flip tap feed} [list $r1d 1 $T1 $U $r2d 0 $T2 $V] {
        set r [put_mos tk_cross $xl $yd $flip]
        set k 0
        foreach x [dict get $r xs] {
            lassign [expr {[incr k] % 2 ? $feed : $tap}] a b
            column via1 $x 0.13 [expr {$a+0.1}] [expr {$b-0.1}]
        }
        foreach y [list $tap $feed] { P m2 $xl [lindex $y 0] [dict get $r xr] [lindex $y 1] }
    }
    ptap_ring [expr {$s*$xsi}] [expr {$r2d-1.0}] [expr {$s*$xso}] [expr {$r1t+1.0}]
    set yb [expr {($r1t+$r2d-$f0-$f1)/2}]
    place tk_bleed [expr {$s*$xbl}] $yb
    lassign [res_heads [expr {$s*$xbl}] $yb $M(tk_bleed)] foot head
    V via1 {*}$head
    P m2 [expr {$s*($xs0+$cw/2-0.5)}] [lindex $T1 0] [expr {$s*$xbl}] [lindex $head 3]
    column m1 [expr {$s*$xbl}] 0.16 [expr {$r2d-1.0}] [lindex $foot 3]
    ring_tie [expr {$s*$xbl}] [expr {$r2d-1.0}]
    P m3 [expr {$s*$xs0-$out_w/2}] [lindex $T2 0] [expr {$s*$xs0+$out_w/2}] [expr {$ytap+0.5}]
    foreach y [list $T1 $T2] { Vfill via2 [expr {$s*$xs0-$out_w/2}] [lindex $y 0] [expr {$s*$xs0+$out_w/2}] [lindex $y 1] 0.15 }
}
P m1 [expr {-$xs0-$cw/2}] [lindex $gl 0] [expr {$xs0+$cw/2}] [lindex $gl 1]
P m1 [expr {-$xs0-$cw/2}] [lindex $gh 0] [expr {$xs0+$cw/2}] [lindex $gh 1]

# lanes and twist
# Lane U is outp west of the axis and outn east of it, lane V the other way round. outn changes lanes on met2
# east of the axis; outp changes lanes west of it and crosses outn's lane V on a met3 bridge, the one
# place in the crossover where the two sides differ.
lassign $U u0 u1
lassign $V v0 v1
set tw0 0.5; set tw1 1.3; set te [expr {$tw1+0.3}]
PM m2 $tw0 $u0 [expr {$xs0+$cw/2}] $u1
P m2 [expr {-$xs0-$cw/2}] $v0 $tw1 $v1
P m2 $te $v0 [expr {$xs0+$cw/2}] $v1
P m2 $tw0 $v0 $tw1 $u1
set ym [expr {($u0+$v1)/2}]
P m2 [expr {-$tw1}] [expr {$ym-0.1}] [expr {-$tw0}] $u1
V via2 [expr {-$tw1+0.1}] [expr {$ym-0.2}] [expr {-$tw0-0.1}] [expr {$ym+0.2}]
P m3 [expr {-$tw1}] $v0 [expr {-$tw0}] [expr {$ym+0.2}]
P m3 [expr {-$tw1}] $v0 [expr {$te+0.8}] $v1
V via2 [expr {$te+0.1}] [expr {$v0+0.2}] [expr {$te+0.7}] [expr {$v1-0.2}]

# control
# NMOS tops at yn with their pads up and PMOS bottoms ch above them with their pads down, an n-tap row (vdd)
# over the PMOS and a p-tap row (vss) under the NMOS, then the reservoir with its pads down. Sources run to
# their tap row on met1, and the drivers' PMOS sources to the rail strap on met2. Each drain set is joined
# across the channel on met3, a met1 bar joins a column's two gate buses, and met2 arms on two tracks take a
# drain to the bars that it drives. Columns, west to east: name, side of its bar, PMOS and NMOS with their
# stripe nets {first gate other}. The drivers are mirror images about x = 0.
set cols {
    rail - {}                       {rail {vdd vdd rail}}
    L    E {drivep {gatel polt rail}} {driven {gatel polt vss}}
    B    E {polbp {polt pola vdd}}    {polbn {polt pola vss}}
    C    W {polcp {polb polt vdd}}    {polcn {polb polt vss}}
    A    W {polap {pola pol vdd}}     {polan {pola pol vss}}
    H    W {drivep {gateh polb rail}} {driven {gateh polb vss}}
    leak - {}                       {leak {rail vss vss}}
}
set arms {polt 1 {L bar B drain C bar} pola 2 {B bar A drain} polb 1 {C drain H bar}}
proc wd {cell} { global M; expr {[dict get $M($cell) x1]-[dict get $M($cell) x0]} }
proc width {c} { global col; lmax [lmap d [lrange $col($c) 1 2] {if {$d eq ""} continue; wd tk_[lindex $d 0]}] }
proc lmax {values} { tcl::mathfunc::max {*}$values }
proc lsum {values} { tcl::mathop::+ {*}$values }
foreach {c side p n} $cols {
    set col($c) [list $side $p $n]
    foreach d [list $p $n] row {p n} { if {$d ne ""} { lappend w($row) [dict get $M(tk_[lindex $d 0]) w] } }
}
set yrb [expr {$r2d-1.0}]
set yvdd [expr {$yrb-1.6}]
set yp [expr {$yvdd-0.6-[lmax $w(p)]}]
set yn [expr {$yp-$ch}]
set yvss [expr {$yn-[lmax $w(n)]-0.6}]
set yr0 [expr {$yvss-0.7-[dict get $M(tk_res) w]}]
set ysouth [expr {$yr0-[dict get $M(tk_res) g1]-0.8}]
set yrs [list [expr {$yvdd-1.6}] [expr {$yvdd-1.1}]]   ;# rail strap

# columns: the drivers at -xdrv and xdrv, the buffer stages packed against H, the follower west of L and the
# leaker east of H
set xc(L) [expr {-$xdrv}]
set xc(H) $xdrv
set x [expr {$xdrv-[width H]/2}]
foreach c {A C B} { set x [expr {$x-$col_gap-[width $c]}]; set xc($c) [expr {$x+[width $c]/2}] }
set x [expr {-$xdrv-[width L]/2}]
set xc(rail) [expr {$x-1.0-[width rail]/2}]
set xc(leak) [expr {$xdrv+[width H]/2+1.0+[width leak]/2}]
foreach {c side p n} $cols {
    foreach d [list $p $n] flip {1 0} {
        if {$d eq ""} continue
        lassign $d cell nets
        set cell tk_$cell
        set yd [expr {$flip ? $yp : $yn-[dict get $M($cell) w]}]
        set q [put_mos $cell [expr {$xc($c)-[wd $cell]/2}] $yd $flip]
        set k 0
        set stripes {}
        foreach x [dict get $q xs] { lappend stripes $x [lindex $nets [expr {[incr k] % 2 ? 0 : 2}]] }
        dict set q stripes $stripes
        set Q($c,$flip) $q
    }
    if {$side ne "-"} {
        set bar($c) [expr {$side eq "E" ? $xc($c)+[width $c]/2+$bar_m : $xc($c)-[width $c]/2-$bar_m}]
    }
}
set xw0 [expr {$xc(rail)-0.8}]
set xvdd [expr {$xc(leak)+[width leak]/2+1.2}]
set xw1 [expr {$xvdd+0.8}]
P nwell $xw0 [expr {$yp-[dict get $M(tk_drivep) g1]-0.3}] $xw1 [expr {$yvdd+0.45}]
tap_row nsc nsd [expr {$xw0+0.5}] [expr {$xw1-0.5}] $yvdd
tap_row psc psd [expr {-[wd tk_res]/2-0.3}] [expr {[wd tk_res]/2+0.3}] $yvss

# stripes
proc to_row {x y0 y1} { P m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1 }
# a via1 on a stripe, with both metals 0.06 past its ends
proc via1_at {x y0 y1} {
    column via1 $x 0.13 $y0 $y1
    column m1 $x 0.13 [expr {$y0-0.06}] [expr {$y1+0.06}]
    column m2 $x 0.13 [expr {$y0-0.06}] [expr {$y1+0.06}]
}
# a met1-to-met3 stack on a narrow met1 shape, with a met1 pad under it
proc land {x y} { P m1 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]; S $x $y 1 3 }
set jx {}
foreach {c side p n} $cols {
    foreach flip {1 0} {
        if {![info exists Q($c,$flip)]} continue
        set q $Q($c,$flip)
        set drains {}
        foreach {x net} [dict get $q stripes] {
            switch -- $net {
                vss { to_row $x $yvss [expr {[dict get $q yd]+0.05}] }
                vdd { if {$flip} { to_row $x [expr {[dict get $q yt]-0.05}] $yvdd } }
                rail { if {$flip} { via1_at $x [expr {[lindex $yrs 0]+0.1}] [expr {[lindex $yrs 1]-0.1}] } }
                default {
                    # drain: via1 and via2 at the channel end, under a met3 strap
                    set y [expr {$flip ? $yp+0.21 : $yn-0.21}]
                    via1_at $x [expr {$y-0.13}] [expr {$y+0.13}]
                    V via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
                    P m2 [expr {$x-0.14}] [expr {$y-0.2}] [expr {$x+0.14}] [expr {$y+0.2}]
                    lappend drains $x
                }
            }
        }
        if {$drains ne ""} {
            set y [expr {$flip ? $yp+0.21 : $yn-0.21}]
            P m3 [expr {[lindex $drains 0]-0.2}] [expr {$y-0.21}] [expr {[lindex $drains end]+0.2}] [expr {$y+0.21}]
            dict set jx $c [expr {[llength $drains] > 1 ? $xc($c) : [lindex $drains 0]}]
        }
        if {$side ne "-"} {
            gate_bus [dict get $q gy] [expr {min([dict get $q xl], $bar($c)-0.13)}] [expr {max([dict get $q xr], $bar($c)+0.13)}] \
                [expr {$flip ? "bot" : "top"}]
        }
    }
    if {[dict exists $jx $c]} { column m3 [dict get $jx $c] 0.2 [expr {$yn-0.42}] [expr {$yp+0.42}] }
    if {$side ne "-"} {
        P m1 [expr {$bar($c)-0.13}] [lindex [dict get $Q($c,0) gy] 0] [expr {$bar($c)+0.13}] [lindex [dict get $Q($c,1) gy] 1]
    }
}

# arms, on met2 tracks in the channel: via1 onto a bar, via2 onto a drain strap
foreach {net track stops} $arms {
    set y [expr {$yn+0.45+0.6*$track}]
    set xs [lmap {c kind} $stops {expr {$kind eq "bar" ? $bar($c) : [dict get $jx $c]}}]
    P m2 [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {$y-0.2}] [expr {[lmax $xs]+0.19}] [expr {$y+0.2}]
    foreach {c kind} $stops x $xs {
        if {$kind eq "bar"} { V via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] } \
        else { V via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
    }
}
# gatel and gateh rise on met3 from their drain straps to the buses
foreach {c b} [list L $gl H $gh] {
    set yb [expr {([lindex $b 0]+[lindex $b 1])/2}]
    column m3 [dict get $jx $c] 0.2 $yp $yb
    S [dict get $jx $c] $yb 1 3
}
# pol lands on stage A's NMOS gate bus, drawn on past its east end
lassign [dict get $Q(A,0) gy] g0 g1
set xpol [expr {[dict get $Q(A,0) xr]+0.5}]
P m1 [dict get $Q(A,0) xr] $g0 $xpol [expr {$g1+0.3}]
land $xpol [expr {($g0+$g1+0.3)/2}]
column m3 $xpol 0.2 $ysouth [expr {($g0+$g1+0.3)/2}]

# rail follower (drains and gate on vdd, up on met1) and leaker (gate on vss). The rail rises on met3 from the
# reservoir's gate bus past the follower's source strap to the rail strap over the PMOS, which runs east to
# the drivers' sources and the leaker. The riser mirrors the vdd pin's wire, so that both feed drops see the
# same.
set q $Q(rail,0)
lassign [dict get $q gy] g0 g1
gate_bus [dict get $q gy] [dict get $q xl] [dict get $q xr] top
set src {}
foreach {x net} [dict get $q stripes] {
    if {$net eq "vdd"} { to_row $x [expr {$yn-0.1}] [expr {$g0+0.1}] } else { via1_at $x [expr {$yn-3.0}] [expr {$yn-2.0}]; lappend src $x }
}
to_row $xc(rail) $g0 $yvdd
P m2 [expr {[lindex $src 0]-0.13}] [expr {$yn-2.9}] [expr {[lindex $src end]+0.13}] [expr {$yn-2.1}]
set xrise [expr {-$xvdd}]
lassign [dict get $Q(leak,0) xs] lw le
lassign [dict get $Q(leak,0) gy] g0 g1
P m1 $xc(leak) $g0 [expr {$le+0.13}] $g1
to_row $le $yvss $g1
via1_at $lw [expr {$yn-0.7}] [expr {$yn-0.3}]
column m2 $lw 0.13 [expr {$yn-0.76}] [lindex $yrs 1]
P m2 [expr {$xrise-0.2}] [lindex $yrs 0] [expr {$lw+0.13}] [lindex $yrs 1]
set r [put_mos tk_res [expr {-[wd tk_res]/2}] $yr0 1]
foreach x [dict get $r xs] { to_row $x [expr {[dict get $r yt]-0.05}] $yvss }
lassign [gate_bus [dict get $r gy] [dict get $r xl] [dict get $r xr] bot] b0 b1
column m3 $xrise 0.2 [expr {($b0+$b1)/2}] [expr {[lsum $yrs]/2}]
S $xrise [expr {($b0+$b1)/2}] 1 3
foreach y [list [expr {$yn-2.5}] [expr {[lsum $yrs]/2}]] {
    V via2 [expr {$xrise-0.14}] [expr {$y-0.14}] [expr {$xrise+0.14}] [expr {$y+0.14}]
}

# feed drops from lane U to the south edge, inside the rings and clear of the spines, so that neither feed
# runs along lp or ln
PM m3 [expr {$xdrop-$out_w/2}] $ysouth [expr {$xdrop+$out_w/2}] $u1
foreach s {-1 1} { Vfill via2 [expr {$s*$xdrop-$out_w/2}] $u0 [expr {$s*$xdrop+$out_w/2}] $u1 0.15 }

# vss: the trim ring's south side to the crossover rings, and these to the control's p-tap row, on met1
foreach s {-1 1} {
    set xa [expr {$s*($rx-0.5)}]
    set yt [expr {$r1t+1.0}]
    ring_tie $xa 0
    to_row $xa $yt 0
    P m1 $xa [expr {$yt-0.16}] [expr {$s*($xsi+0.5)}] [expr {$yt+0.16}]
    ring_tie [expr {$s*($xsi+0.3)}] $yt
    ring_tie [expr {$s*$xs0}] $yrb
    to_row [expr {$s*$xs0}] $yvss $yrb
}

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
plate {m3 m4} [expr {-$xsp-$bus_w}] $ysouth [expr {-$xsp}] $ynorth
plate {m3 m4} $xsp $ysouth [expr {$xsp+$bus_w}] $ynorth

# pins to the south edge on met3. The trims leave their lanes between the units for met4 at xtr, to cross the
# crossover clear of its twist; vss comes from the control's p-tap row, vdd from its n-tap row.
set yj [expr {$ytap+2.0}]
set yt [expr {$ysouth+1.0}]
P m3 [expr {$xt-0.2}] [expr {$yj-0.2}] [expr {$xt+0.2}] [Y 0 [expr {$dg0+0.5}]]
P m3 [expr {$xt-0.2}] [Y 1 [expr {$dg0+0.5}]] [expr {$xt+0.2}] [expr {$ymid-0.2}]
P m3 [expr {$xt-0.2}] [expr {$ymid-0.2}] [expr {-$xt+0.2}] [expr {$ymid+0.2}]
P m3 [expr {-$xt-0.2}] [expr {$yj-0.2}] [expr {-$xt+0.2}] [expr {$ymid+0.2}]
foreach s {-1 1} {
    set x [expr {$s*$xtr}]
    P m3 [expr {-$s*$xt}] [expr {$yj-0.2}] [expr {$x+$s*0.2}] [expr {$yj+0.2}]
    S $x $yj 3 4
    column m4 $x 0.2 $yt $yj
    S $x $yt 3 4
    column m3 $x 0.2 $ysouth $yt
}
foreach {x y} [list 0 $yvss $xvdd $yvdd] {
    land $x $y
    column m3 $x 0.2 $ysouth $y
}

# ports, on metal in the top cell
set ys [expr {$ysouth+0.2}]
set i 1
foreach {n x y} [list lp [expr {-$xsp-$bus_w/2}] [expr {$ynorth-1.0}] ln [expr {$xsp+$bus_w/2}] [expr {$ynorth-1.0}] \
        outp [expr {-$xdrop}] $ys outn $xdrop $ys trim0 [expr {-$xtr}] $ys trim1 $xtr $ys pol $xpol $ys vdd $xvdd $ys vss 0 $ys] {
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
