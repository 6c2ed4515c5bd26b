# device table
# MOS: generator, finger width w, length l, total fingers nf
set D(xmp)    {gen nfet_01v8_lvt w 5 l 0.15 nf 40}
set D(xmn)    {gen nfet_01v8_lvt w 5 l 0.15 nf 40}
set D(xdiode) {gen nfet_01v8_lvt w 5 l 0.15 nf 8}
set D(xtail)  {gen nfet_01v8_lvt w 5 l 0.15 nf 50}
set D(xdrvn)  {gen nfet_01v8     w 2 l 0.15 nf 1}
set D(xdrvp)  {gen pfet_01v8     w 4 l 0.15 nf 1}
set D(xdump)  {gen pfet_01v8_lvt w 6 l 0.6  nf 16}
set D(xrech)  {gen pfet_01v8     w 5 l 0.25 nf 4}
set D(xclamp) {gen nfet_01v8     w 1 l 0.15 nf 1}
# passives: w and l as in the schematic (res_high_po only at the kit's widths)
set D(xcspk)  {gen cap_mim_m3_1        w 22   l 22}
# Rspk heads: at l=0.5 the generator draws a 0.34 um xhrpoly body, which Magic's
# full rules refuse (P+ poly.1a, 0.35 um), so they are 0.51 here and in the schematic (LVS compares the length)
set D(xrspka) {gen res_high_po_5p73    w 5.73 l 0.51}
set D(xrspkb) {gen res_high_po_5p73    w 5.73 l 0.51}
set D(xbleed) {gen res_high_po_1p41    w 1.41 l 32}
set D(xrgp)   {gen res_generic_po      w 1    l 0.5}
set D(xrgn)   {gen res_generic_po      w 1    l 3}
set D(xrq)    {gen res_generic_po      w 0.4  l 30}

# spike-generator MOS connections, drain gate source bulk, as in cells/guiska_spike.spice
set C(xdrvn)  {s sb vss vss}
set C(xdrvp)  {s sb vdd vdd}
set C(xdump)  {rs sb cs vdd}
set C(xrech)  {cs s vdd vdd}
set C(xclamp) {dm sb vss vss}
# passives: first and second terminal (the MIM's top plate first)
set C(xcspk)  {cs vss}
set C(xrspka) {rs dm}
set C(xrspkb) {rs dm}
set C(xbleed) {dm vss}
# the spike row, west to east: passives, then two groups of MOS; a new device is added to one of the lists
# (a new passive needs its table and connection rows too)
set spike_passives {xcspk xrspka xrspkb xbleed}
set nmos_group {xclamp xdrvn}
set pmos_group {xdrvp xrech xdump}

# fingers per chunk: the pair and the mirror are built of equal chunks of one unit finger
set pair_unit 10
set mirror_unit 2
set dummy_nf 2

# wide wires
# The tail current peaks near 21 mA at ff_hot for about 0.1 ns. Every wire that carries it is sized for that
# peak as if it were DC, at 0.65 mA/um (met1, met2), 1.5 mA/um (met3, met4) and 2.3 mA/um (met5), which are
# estimates for SKY130's aluminium because the kit publishes no limits. The mean at 100 MHz is under 1 mA.
set bus_h   7.0   ;# lp, ln and tail buses: met3+met4 = 21 mA, with met2 below
set link_w  6.0   ;# tail link pair-to-mirror: met2+met3+met4 = 22 mA
set trunk_w 7.0   ;# vss trunk: met3+met4 = 21 mA, with met2 and met5
# the trunk stays at least this far east, so the channel still spans the spike row when the mirror is drawn shorter
set trunk_min_x 131.0
set rail_h  7.0   ;# vdd rail: met3+met4 = 21 mA (it carries only the spike generator's current here)

set out [expr {[info exists env(GUISKA_GDS)] ? $env(GUISKA_GDS) : "build/layout/guiska_core.gds"}]

source layout/primitives.tcl

# rows of chunks (pair and mirror)
# seq: list of {cell flip dir}; flip 1 = gate pads below; dir up/down = where the drain fingers go.
# Dummies (dummy cell, gates on top, every terminal on the ring) close both ends.
set cgap 0.7
proc row {x0 yd seq dummy} {
    global M cgap
    set x $x0
    set out {}
    set rd [put_mos $dummy $x $yd 0]
    lappend out [dict merge $rd {kind dummy}]
    set x [expr {[dict get $rd xr] + $cgap}]
    foreach c $seq {
        lassign $c cell flip dir
        set r [put_mos $cell $x $yd $flip]
        lappend out [dict merge $r [list kind $cell dir $dir]]
        set x [expr {[dict get $r xr] + $cgap}]
    }
    set rd [put_mos $dummy $x $yd 0]
    lappend out [dict merge $rd {kind dummy}]
    return $out
}
# wires inside a row; returns the rows' key heights
proc row_wire {chunks} {
    global M
    set c0 [lindex $chunks 0]
    set yd [dict get $c0 yd]; set yt [dict get $c0 yt]
    # gate-pad rows above and below
    set top {}; set bot {}
    foreach c $chunks {
        if {[dict get $c flip]} { set bot [dict get $c gy] } else { set top [dict get $c gy] }
    }
    set r [dict create yd $yd yt $yt]
    foreach c $chunks {
        set xs [dict get $c xs]
        if {[dict get $c kind] eq "dummy"} {
            # every stripe and gate pad on met1, up to the ring
            lassign [dict get $c gy] g0 g1
            P m1 [dict get $c xl] [expr {$yt-0.6}] [dict get $c xr] $g1
            continue
        }
        # source stripes (odd) straight up to the met3 collector: met2 only on the stripes, so that no
        # met2 lies over the drain stripes; via1 at the ends of the middle, via2 between them
        for {set k 1} {$k < [llength $xs]} {incr k 2} {
            set xc [lindex $xs $k]
            set ym [expr {($yd+$yt)/2}]
            P m2 [expr {$xc-0.14}] [expr {$yd+0.65}] [expr {$xc+0.14}] [expr {$yt-0.65}]
            P via1 [expr {$xc-0.13}] [expr {$yd+0.65}] [expr {$xc+0.13}] [expr {$ym-0.5}]
            P via1 [expr {$xc-0.13}] [expr {$ym+0.5}] [expr {$xc+0.13}] [expr {$yt-0.65}]
            P via2 [expr {$xc-0.14}] [expr {$ym-0.3}] [expr {$xc+0.14}] [expr {$ym+0.3}]
        }
        # drain stripes (even): a via at the end toward their bus, and a met2 finger
        for {set k 0} {$k < [llength $xs]} {incr k 2} {
            set xc [lindex $xs $k]
            if {[dict get $c dir] eq "up"} {
                P via1 [expr {$xc-0.13}] [expr {$yt-0.45}] [expr {$xc+0.13}] [expr {$yt-0.05}]
                lappend fingers_up [list $xc [expr {$yt-0.45}]]
            } else {
                P via1 [expr {$xc-0.13}] [expr {$yd+0.05}] [expr {$xc+0.13}] [expr {$yd+0.45}]
                lappend fingers_dn [list $xc [expr {$yd+0.45}]]
            }
        }
    }
    if {[info exists fingers_up]} { dict set r up $fingers_up }
    if {[info exists fingers_dn]} { dict set r dn $fingers_dn }
    dict set r top $top
    dict set r bot $bot
    # extent of the real chunks, and of the whole row
    set real [lrange $chunks 1 end-1]
    dict set r x0 [dict get [lindex $real 0] xl]
    dict set r x1 [dict get [lindex $real end] xr]
    dict set r dx0 [dict get [lindex $chunks 0] xl]
    dict set r dx1 [dict get [lindex $chunks end] xr]
    foreach side {top bot} {
        set xa {}; set xb {}
        foreach c $real {
            if {($side eq "top") != [dict get $c flip]} {
                if {$xa eq ""} { set xa [dict get $c xl] }
                set xb [dict get $c xr]
            }
        }
        dict set r ${side}x [list $xa $xb]
    }
    return $r
}
# gate bus on met1 over a pad row, from xa to xb; returns its y range
proc gate_bus {gy xa xb side} {
    lassign $gy g0 g1
    if {$side eq "top"} { set y0 $g0; set y1 [expr {$g1+0.3}] } else { set y0 [expr {$g0-0.3}]; set y1 $g1 }
    P m1 $xa $y0 $xb $y1
    return [list $y0 $y1]
}
# met2 fingers from the drain vias to a bus edge at yb
proc fingers {list yb} {
    foreach f $list {
        lassign $f xc yv
        P m2 [expr {$xc-0.13}] $yv [expr {$xc+0.13}] $yb
    }
}
# the ring around a row, its dummies tied to it at the top
proc row_ring {r chunks ytop ybot} {
    set x0 [expr {[dict get $r dx0]-0.8}]
    set x1 [expr {[dict get $r dx1]+0.8}]
    ptap_ring $x0 $ybot $x1 $ytop
    foreach c [list [lindex $chunks 0] [lindex $chunks end]] {
        set xl [dict get $c xl]; set xr [dict get $c xr]
        set g1 [lindex [dict get $c gy] 1]
        P m1 $xl $g1 $xr [expr {$ytop+0.145}]
        ring_tie [expr {($xl+$xr)/2}] $ytop
    }
    return [list $x0 $ybot $x1 $ytop]
}

# chunk patterns
# the pair: A (xmp, gate bus above, drains down to lp) and B (xmn, gate bus below, drains up to ln).
# An even number of chunks a side: A B A B | B A B A, common-centroid and mirror-symmetric about the centre;
# an odd number: A B A | B A B, interdigitated, the mirror turning each half into the other.
proc pair_seq {n} {
    set half {}
    for {set i 0} {$i < $n} {incr i} { lappend half [expr {$i % 2 ? "B" : "A"}] }
    if {$n % 2 == 0} { set other [lreverse $half] } else { set other [lmap h [lreverse $half] {expr {$h eq "A" ? "B" : "A"}}] }
    return [concat $half $other]
}
# the mirror: diode chunks at the centre, each with tail chunks between, tail chunks to both ends
proc mirror_seq {nd nt} {
    set half {}
    set t [expr {$nt / 2}]
    for {set i 0} {$i < $nd / 2} {incr i} {
        if {$t > 0} { lappend half T; incr t -1 }
        lappend half D
    }
    for {} {$t > 0} {incr t -1} { lappend half T }
    set seq [concat [lreverse $half] [expr {$nd % 2 ? "D" : ""}] $half]
    if {$nt % 2} { lappend seq T }
    return $seq
}

# build the cells
foreach {name unit} [list xmp $pair_unit xmn $pair_unit xdiode $mirror_unit xtail $mirror_unit] {
    set nf [dict get $D($name) nf]
    if {$nf % $unit} { error "$name: nf=$nf is no multiple of its chunk of $unit fingers" }
    mos gk_$name $name $unit
}
mos gk_pdum xmp $dummy_nf
mos gk_mdum xtail $dummy_nf
foreach name [concat $nmos_group $pmos_group] { mos gk_$name $name [dict get $D($name) nf] }
foreach name [concat $spike_passives xrgp xrgn xrq] { passive gk_$name $name }

load guiska_core -force
box values 0 0 0 0

# pair row at the origin
set np [expr {[dict get $D(xmp) nf] / $pair_unit}]
if {$np != [dict get $D(xmn) nf] / $pair_unit} { error "xmp and xmn differ" }
set seq {}
foreach s [pair_seq $np] {
    if {$s eq "A"} { lappend seq {gk_xmp 0 down} } else { lappend seq {gk_xmn 1 up} }
}
set pw [dict get $M(gk_xmp) w]
set pchunks [row 0 0 $seq gk_pdum]
set pr [row_wire $pchunks]
set yd 0.0
set yt [dict get $pr yt]
# gate buses: gp above (xmp's pads), gn below (xmn's pads); gn runs west to its resistor on met1
set gp [gate_bus [dict get $pr top] {*}[dict get $pr topx] top]
set gnx [dict get $pr botx]
set gn [gate_bus [dict get $pr bot] [expr {[dict get $pr dx0]-4.0}] [lindex $gnx 1] bot]
# ring around the pair, outside the gate buses
set ring_t [expr {[lindex $gp 1]+0.6}]
set ring_b [expr {[lindex $gn 0]-0.6}]
set pring [row_ring $pr $pchunks $ring_t $ring_b]
# ln bus above and lp bus below (met2+met3+met4, bus_h tall: 20 mA of tail current at the 1.5 mA/um of met3 and met4)
set lnb0 [expr {$ring_t+0.6}]
set lpb1 [expr {$ring_b-0.6}]
# tail collector: met3+met4+met5 over the row's middle, 4.4 um tall: 23 mA at its east end,
# where all of the tail current leaves for the mirror

# gate resistors and quench, west of the pair
set xw [expr {[lindex $pring 0]-1.5}]
# xrgp: ln (top head) to gp (bottom head); xrgn: lp (bottom head) to gn (top head); equal width and heads
lassign $M(gk_xrgp) a0 b0 a1 b1
set xrgp_x [expr {$xw - $a1}]
set xrgp_y [expr {[lindex $gp 0] - $b0}]
place gk_xrgp $xrgp_x $xrgp_y
lassign $M(gk_xrgn) c0 e0 c1 e1
set xrgn_x [expr {$xw - $c1}]
set xrgn_y [expr {[lindex $gn 1] - $e1}]
place gk_xrgn $xrgn_x $xrgn_y
# heads: met1 at each end of the resistor
proc res_heads {x y bb} {
    lassign $bb a0 b0 a1 b1
    set hw [expr {max(0.13, ($a1-$a0)/2 - 0.05)}]
    return [list [list [expr {$x-$hw}] [expr {$y+$b0+0.02}] [expr {$x+$hw}] [expr {$y+$b0+0.45}]] \
                 [list [expr {$x-$hw}] [expr {$y+$b1-0.45}] [expr {$x+$hw}] [expr {$y+$b1-0.02}]]]
}
lassign [res_heads $xrgp_x $xrgp_y $M(gk_xrgp)] rgp_bot rgp_top
lassign [res_heads $xrgn_x $xrgn_y $M(gk_xrgn)] rgn_bot rgn_top
# gp: from the bus's west end on met2 over the dummy and ring to xrgp's bottom head
lassign [dict get $pr topx] gpa gpb
V via1 $gpa [lindex $gp 0] [expr {$gpa+0.4}] [lindex $gp 1]
V via1 {*}$rgp_bot
P m2 [lindex $rgp_bot 0] [lindex $gp 0] [expr {$gpa+0.4}] [lindex $gp 1]
P m2 [lindex $rgp_bot 0] [lindex $rgp_bot 1] [lindex $rgp_bot 2] [lindex $gp 1]
# gn: the met1 bus runs on to xrgn's top head

# bus tops and bottoms, tall enough to reach the resistor heads
set lnb1 [expr {max($lnb0+$bus_h, [lindex $rgp_top 3]+0.1)}]
set lpb0 [expr {min($lpb1-$bus_h, [lindex $rgn_bot 1]-0.1)}]
# a met1 column west of the gate resistors takes the quench's west head down to lp
set xv [expr {$xw - ($a1-$a0) - 1.2}]
set bx0 [expr {$xv-0.6}]
set bx1 [dict get $pr x1]
plate {m2 m3 m4} $bx0 $lnb0 $bx1 $lnb1
plate {m2 m3 m4} $bx0 $lpb0 $bx1 $lpb1
fingers [dict get $pr up] $lnb0
fingers [dict get $pr dn] $lpb1
# resistor heads onto the buses (met1 head, via1 to the bus's met2)
V via1 {*}$rgp_top
V via1 {*}$rgn_bot
# quench resistor, turned to lie along the top of the ln bus: east head down onto ln,
# west head on met1 down the west column to lp
lassign $M(gk_xrq) q0 r0 q1 r1
set hq [expr {max(0.13, ($q1-$q0)/2 - 0.05)}]
set yq [expr {$lnb1 + 1.0}]
set xq [expr {$xv - 0.2 - $r0}]
box values 0 0 0 0
getcell gk_xrq 90 child 0 0 parent [I $xq] [I $yq]
set rq_w [list [expr {$xq+$r0+0.02}] [expr {$yq-$hq}] [expr {$xq+$r0+0.45}] [expr {$yq+$hq}]]
set rq_e [list [expr {$xq+$r1-0.45}] [expr {$yq-$hq}] [expr {$xq+$r1-0.02}] [expr {$yq+$hq}]]
V via1 {*}$rq_e
P m2 [lindex $rq_e 0] $lnb1 [lindex $rq_e 2] [lindex $rq_e 3]
P m1 [expr {$xv-0.25}] [expr {$lpb0+0.5}] [expr {$xv+0.25}] [lindex $rq_w 3]
P m1 [expr {$xv-0.25}] [lindex $rq_w 1] [lindex $rq_w 2] [lindex $rq_w 3]
V via1 [expr {$xv-0.2}] [expr {$lpb0+0.5}] [expr {$xv+0.2}] [expr {$lpb0+1.0}]
set xq_w [expr {$bx0-0.5}]

# tail collector and its exit east over the dummy and ring
set pr_x1 [lindex $pring 2]
set link_x0 [expr {$pr_x1+1.0}]
set link_x1 [expr {$link_x0+$link_w}]
plate {m3 m4 m5} [dict get $pr x0] [expr {$yd+0.3}] $link_x1 [expr {$yt-0.3}]

# mirror row, east of the link
set nd [expr {[dict get $D(xdiode) nf] / $mirror_unit}]
set nt [expr {[dict get $D(xtail) nf] / $mirror_unit}]
set seq {}
foreach s [mirror_seq $nd $nt] {
    if {$s eq "D"} { lappend seq {gk_xdiode 1 down} } else { lappend seq {gk_xtail 1 up} }
}
set mx0 [expr {$link_x1+1.0+0.8+$cgap}]
set mchunks [row $mx0 $yd $seq gk_mdum]
set mr [row_wire $mchunks]
# dm gate bus below, across the row and on west to the drop into the channel
set dm [gate_bus [dict get $mr bot] [expr {[dict get $mr dx0]-2.0}] [dict get $mr x1] bot]
set mring [row_ring $mr $mchunks [expr {[dict get $mr yt]+[lindex [dict get $M(gk_mdum) g1]]+0.9}] [expr {[lindex $dm 0]-0.6}]]
# diode drains down onto the dm bus
foreach f [dict get $mr dn] {
    lassign $f xc yv
    P m2 [expr {$xc-0.13}] $yv [expr {$xc+0.13}] [lindex $dm 0]
    V via1 [expr {$xc-0.13}] [lindex $dm 0] [expr {$xc+0.13}] [lindex $dm 1]
}
# tail bus above the mirror (met2+met3+met4, bus_h: 20 mA), reaching west over the link
set tb0 [expr {[lindex $mring 3]+0.6}]
set tb1 [expr {$tb0+$bus_h}]
plate {m2 m3 m4} $link_x0 $tb0 [dict get $mr x1] $tb1
fingers [dict get $mr up] $tb0
# tail link: met2+met3+met4, link_w wide, from the pair's collector up to the tail bus
plate {m2 m3 m4} $link_x0 [expr {$yd+0.3}] $link_x1 $tb1
# vss collector of the mirror and the ring tie under it at the east side
set mx1 [dict get $mr x1]
set trunk_x0 [expr {max([lindex $mring 2]+1.0, $trunk_min_x)}]
set trunk_x1 [expr {$trunk_x0+$trunk_w}]
plate {m3 m4 m5} [dict get $mr x0] [expr {$yd+0.3}] $trunk_x1 [expr {$yt-0.3}]
set xe [lindex $mring 2]
ring_tie $xe [expr {($yd+$yt)/2}]
P m1 [expr {$xe-0.2}] [expr {$yd+0.6}] [expr {$xe+0.2}] [expr {$yt-0.6}]
P m2 [expr {$xe-0.2}] [expr {$yd+0.6}] [expr {$xe+0.2}] [expr {$yt-0.6}]
P via1 [expr {$xe-0.13}] [expr {$yd+0.6}] [expr {$xe+0.13}] [expr {$yd+1.6}]
P via2 [expr {$xe-0.14}] [expr {$yt-1.6}] [expr {$xe+0.14}] [expr {$yt-0.6}]

# channel
set nets {dm sb s cs rs}
foreach n [concat $nmos_group $pmos_group $spike_passives] {
    foreach t $C($n) { if {$t ni $nets && $t ne "vdd" && $t ne "vss"} { lappend nets $t } }
}
lappend nets vss
set ch_top [expr {min($lpb0, [lindex $mring 1], [lindex $dm 0]) - 2.0}]
set ch_x0 [expr {$xq_w - 1.0}]
set ch_x1 [expr {$trunk_x0 - 1.5}]
set y $ch_top
foreach n $nets {
    set tw [expr {$n eq "vss" ? 2.0 : 0.8}]
    set T($n) [list [expr {$y-$tw}] $y]
    P m3 $ch_x0 [expr {$y-$tw}] [expr {$n eq "vss" ? $trunk_x1 : $ch_x1}] $y
    set y [expr {$y - $tw - 0.8}]
}
set ch_bot [expr {$y + 0.8}]
proc track_y {n} { global T; expr {([lindex $T($n) 0]+[lindex $T($n) 1])/2} }
# met2 lane from (x, y) up to its net's track
proc lane {x y n} {
    global T
    set yt [track_y $n]
    P m2 [expr {$x-0.2}] $y [expr {$x+0.2}] [expr {$yt+0.2}]
    V via2 [expr {$x-0.2}] [expr {$yt-0.2}] [expr {$x+0.2}] [expr {$yt+0.2}]
}
# vss trunk on the east edge, from the mirror's collector down to the vss track
plate {m2 m3 m4 m5} $trunk_x0 [lindex $T(vss) 0] $trunk_x1 [expr {$yt-0.3}]
# dm: from the mirror's dm bus, west of its ring, on met4 down to the dm track
set xdm [expr {[dict get $mr dx0]-1.6}]
set ydm [expr {([lindex $dm 0]+[lindex $dm 1])/2}]
V via1 [expr {$xdm-0.2}] [lindex $dm 0] [expr {$xdm+0.2}] [lindex $dm 1]
V via2 [expr {$xdm-0.2}] [lindex $dm 0] [expr {$xdm+0.2}] [lindex $dm 1]
V via3 [expr {$xdm-0.2}] [lindex $dm 0] [expr {$xdm+0.2}] [lindex $dm 1]
P m4 [expr {$xdm-0.25}] [track_y dm] [expr {$xdm+0.25}] [lindex $dm 1]
V via3 [expr {$xdm-0.2}] [expr {[track_y dm]-0.2}] [expr {$xdm+0.2}] [expr {[track_y dm]+0.2}]

# spike row
set sr_top [expr {$ch_bot - 2.0}]
set x [expr {$ch_x0 + 0.5}]
# spike passives, west to east: a MIM's met4 top plate and the met4 strip of its bottom plate each run up
# on met4 to their tracks; a resistor's two heads each go east on met1 to a met2 lane
proc spike_passive {name x} {
    global M C D sr_top
    set cell gk_$name
    lassign $M($cell) k0 l0 k1 l1
    lassign $C($name) n1 n2
    if {[string match cap* [dict get $D($name) gen]]} {
        set cx [expr {$x - $k0}]
        set cy [expr {$sr_top - $l1}]
        place $cell $cx $cy
        foreach {xt hw n} [list $cx 0.5 $n1 [expr {$cx + $k1 - 0.3}] 0.25 $n2] {
            P m4 [expr {$xt-$hw}] [expr {$cy+$l1-1.0}] [expr {$xt+$hw}] [track_y $n]
            V via3 [expr {$xt-0.2}] [expr {[track_y $n]-0.2}] [expr {$xt+0.2}] [expr {[track_y $n]+0.2}]
        }
        return [expr {$cx + $k1 + 2.0}]
    }
    set rx [expr {$x - $k0}]
    set ry [expr {$sr_top - 1.0 - $l1}]
    place $cell $rx $ry
    lassign [res_heads $rx $ry $M($cell)] hb ht
    set lx [expr {$rx + $k1 + 0.8}]
    foreach {h n} [list $ht $n1 $hb $n2] {
        P m1 [lindex $h 0] [lindex $h 1] [expr {$lx+0.2}] [lindex $h 3]
        V via1 [expr {$lx-0.2}] [lindex $h 1] [expr {$lx+0.2}] [lindex $h 3]
        lane $lx [lindex $h 1] $n
        set lx [expr {$lx + 0.9}]
    }
    return [expr {$lx + 1.1}]
}
foreach name $spike_passives { set x [spike_passive $name $x] }

# a spike MOS: drain strap (met2) high on the stripes, source strap low, gate met1 strip above; each to a lane
# east of the device, and from the lane up to its track (vdd down to the rail instead)
set rail_list {}
proc spike_mos {name xl yd} {
    global M C rail_list
    set cell gk_$name
    set r [put_mos $cell $xl $yd 0]
    lassign $C($name) nd ng ns nb
    set xs [dict get $r xs]
    set yt [dict get $r yt]
    set w [expr {$yt - $yd}]
    set hs [expr {max(0.32, min(1.0, ($w-0.4)/2))}]
    set xr [dict get $r xr]
    set lx(d) [expr {$xr + 0.8}]
    set lx(s) [expr {$xr + 1.7}]
    set lx(g) [expr {$xr + 2.6}]
    # drain strap
    set y0 [expr {$yt-0.05-$hs}]; set y1 [expr {$yt-0.05}]
    for {set k 0} {$k < [llength $xs]} {incr k 2} { P via1 [expr {[lindex $xs $k]-0.13}] $y0 [expr {[lindex $xs $k]+0.13}] $y1 }
    P m2 [expr {[lindex $xs 0]-0.13}] $y0 [expr {$lx(d)+0.2}] $y1
    lane $lx(d) $y0 $nd
    # source strap, below the diffusion when the fingers are too narrow for two straps
    if {$w >= 2*$hs + 0.3} {
        set y0 [expr {$yd+0.05}]; set y1 [expr {$yd+0.05+$hs}]
        for {set k 1} {$k < [llength $xs]} {incr k 2} { P via1 [expr {[lindex $xs $k]-0.13}] $y0 [expr {[lindex $xs $k]+0.13}] $y1 }
    } else {
        set y0 [expr {$yd-0.46}]; set y1 [expr {$yd-0.14}]
        for {set k 1} {$k < [llength $xs]} {incr k 2} {
            P m1 [expr {[lindex $xs $k]-0.13}] $y0 [expr {[lindex $xs $k]+0.13}] $yd
            P via1 [expr {[lindex $xs $k]-0.13}] $y0 [expr {[lindex $xs $k]+0.13}] $y1
        }
    }
    P m2 [expr {[lindex $xs 1]-0.13}] $y0 [expr {$lx(s)+0.2}] $y1
    if {$ns eq "vdd"} { lappend rail_list [list $lx(s) $y1] } else { lane $lx(s) $y0 $ns }
    # gate strip
    lassign [dict get $r gy] g0 g1
    P m1 [dict get $r xl] $g0 [expr {$lx(g)+0.2}] [expr {$g1+0.1}]
    V via1 [expr {$lx(g)-0.2}] $g0 [expr {$lx(g)+0.2}] [expr {$g1+0.1}]
    lane $lx(g) $g0 $ng
    return [expr {$lx(g) + 1.0}]
}
# NMOS group: devices with their diffusion tops level, in one p-tap ring, tied to vss
proc group {names x ytop} {
    global M
    set h 0
    foreach n $names { set h [expr {max($h, [dict get $M(gk_$n) w] + [dict get $M(gk_$n) g1])}] }
    set ydt [expr {$ytop - 1.0 - ($h - 0)}]
    set x0 $x
    set x [expr {$x + 1.0}]
    foreach n $names {
        set w [dict get $M(gk_$n) w]
        set x [spike_mos $n $x [expr {$ydt + $h - [dict get $M(gk_$n) g1] - $w}]]
    }
    return [list $x0 [expr {$ydt - 1.5}] $x $ytop]
}
set gN [group $nmos_group $x $sr_top]
lassign $gN gx0 gy0 gx1 gy1
ptap_ring $gx0 $gy0 $gx1 $gy1
ring_tie [expr {$gx0+0.5}] $gy1
V via1 [expr {$gx0+0.3}] [expr {$gy1-0.13}] [expr {$gx0+0.7}] [expr {$gy1+0.13}]
lane [expr {$gx0+0.5}] $gy1 vss
set x [expr {$gx1 + 2.5}]
set gP [group $pmos_group $x $sr_top]
lassign $gP hx0 hy0 hx1 hy1
ntap_ring $hx0 $hy0 $hx1 $hy1
P nwell [expr {$hx0-0.4}] [expr {$hy0-0.4}] [expr {$hx1+0.4}] [expr {$hy1+0.4}]
# vdd rail below the spike row (met2+met3+met4, rail_h), PMOS sources and the n-tap ring down onto it
set rl1 [expr {$hy0 - 1.5}]
set rl0 [expr {$rl1 - $rail_h}]
plate {m2 m3 m4} $hx0 $rl0 $hx1 $rl1
foreach p $rail_list {
    lassign $p lx ly
    P m2 [expr {$lx-0.2}] $rl1 [expr {$lx+0.2}] $ly
}
foreach xx [list [expr {$hx0+0.5}] [expr {$hx1-0.5}]] {
    ring_tie $xx $hy0
    V via1 [expr {$xx-0.13}] [expr {$hy0-0.2}] [expr {$xx+0.13}] [expr {$hy0+0.2}]
    P m2 [expr {$xx-0.2}] $rl1 [expr {$xx+0.2}] $hy0
}

# ports, on metal in the top cell
set ports [list \
    sb  [list [expr {$ch_x0+0.5}] [track_y sb] m3] \
    lp  [list [expr {($bx0+$bx1)/2}] [expr {($lpb0+$lpb1)/2}] m3] \
    ln  [list [expr {($bx0+$bx1)/2}] [expr {($lnb0+$lnb1)/2}] m3] \
    vdd [list [expr {($hx0+$hx1)/2}] [expr {($rl0+$rl1)/2}] m3] \
    vss [list [expr {($trunk_x0+$trunk_x1)/2}] [expr {($yd+$yt)/2 - 2.0}] m3]]
set i 1
foreach {n p} $ports {
    lassign $p px py pl
    B $px $py $px $py
    label $n c $pl
    port make $i
    incr i
}

select top cell
puts "guiska_core bbox (um): [bbox_of]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
