# device table
# MOS: generator, finger width w, length l, total fingers nf
set D(xmp)    {gen nfet_01v8_lvt w 5 l 0.15 nf 40}
set D(xmn)    {gen nfet_01v8_lvt w 5 l 0.15 nf 40}
set D(xdiode) {gen nfet_01v8_lvt w 5 l 0.15 nf 8}
set D(xtail)  {gen nfet_01v8_lvt w 5 l 0.15 nf 50}
set D(xdrvn)  {gen nfet_01v8     w 4 l 0.15 nf 1}
set D(xdrvp)  {gen pfet_01v8_hvt w 5 l 0.15 nf 2}
set D(xdump)  {gen pfet_01v8_lvt w 6 l 0.6  nf 16}
set D(xrech)  {gen pfet_01v8     w 5 l 0.25 nf 12}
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
# the spike row, west to east (a new passive needs its table and connection rows too)
set spike_passives {xcspk xrspka xrspkb xbleed}
set nmos_group {xclamp xdrvn}
set pmos_group {xdrvp xrech xdump}

# fingers per chunk: the pair and the mirror are built of equal chunks of one unit finger
set pair_unit 10
set mirror_unit 2
set dummy_nf 2
set cgap 0.7     ;# between chunks

# wide wires
# The tail current peaks near 24 mA at ff_hot for about 0.1 ns. Every wire that carries it is sized for that
# peak as if it were DC, at 0.65 mA/um (met1, met2), 1.5 mA/um (met3, met4) and 2.3 mA/um (met5), which are
# estimates for SKY130's aluminium because the kit publishes no limits. The mean at 100 MHz is under 1 mA.
set bus_h   8.0   ;# lp, ln and tail buses: met3+met4 = 24 mA, with met2 below
set link_w  7.0   ;# tail link pair-to-mirror: met2+met3+met4 = 25 mA
set trunk_w 8.0   ;# vss trunk: met3+met4 = 24 mA, with met2 and met5
set rail_h  7.0   ;# vdd rail: met3+met4 = 21 mA (it carries only the spike generator's current here)

set out [expr {[info exists env(GUISKA_GDS)] ? $env(GUISKA_GDS) : "build/layout/guiska_core.gds"}]

source layout/primitives.tcl

# matching
# The pair alternates A (xmp, gate pads above, drains down to lp) and B (xmn, flipped, drains up to ln),
# as A B A B | B A B A for an even number of chunks a side and A B A | B A B for an odd one.
proc pair_seq {n} {
    set half {}
    for {set i 0} {$i < $n} {incr i} { lappend half [expr {$i % 2 ? "B" : "A"}] }
    if {$n % 2 == 0} { set other [lreverse $half] } else { set other [lmap h [lreverse $half] {expr {$h eq "A" ? "B" : "A"}}] }
    return [concat $half $other]
}
# mirror: diode chunks (D) at the centre, tail chunks (T) between them and out to both ends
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

# chunk rows
# A row is a dummy, the chunks of seq ({cell flip dir} each) and a dummy. Sources go straight up to the
# met3 collector, with met2 only on the source stripes to keep it off the drains.
proc row {x yd seq dummy} {
    global cgap
    set r [dict create up {} down {}]
    foreach c [list [list $dummy 0 dummy] {*}$seq [list $dummy 0 dummy]] {
        lassign $c cell flip dir
        set m [put_mos $cell $x $yd $flip]
        dict with m {}
        set x [expr {$xr + $cgap}]
        if {$dir eq "dummy"} { dict lappend r dummies [list $xl $xr]; continue }
        set side [expr {$flip ? "bot" : "top"}]
        dict set r $side $gy
        dict lappend r ${side}x $xl $xr
        dict lappend r x $xl $xr
        set ym [expr {($yd+$yt)/2}]
        foreach {drain source} $xs {
            set y [expr {$dir eq "up" ? $yt-0.45 : $yd+0.05}]
            column via1 $drain 0.13 $y [expr {$y+0.4}]
            dict lappend r $dir $drain
            if {$source eq ""} break
            column m2 $source 0.14 [expr {$yd+0.65}] [expr {$yt-0.65}]
            column via1 $source 0.13 [expr {$yd+0.65}] [expr {$ym-0.5}]
            column via1 $source 0.13 [expr {$ym+0.5}] [expr {$yt-0.65}]
            column via2 $source 0.14 [expr {$ym-0.3}] [expr {$ym+0.3}]
        }
    }
    foreach key {x topx botx} {
        if {[dict exists $r $key]} { dict set r $key [list [lindex [dict get $r $key] 0] [lindex [dict get $r $key] end]] }
    }
    return [dict merge $r [dict create yd $yd yt $yt]]
}
# met2 from each drain via of a row to a bus edge at y
proc fingers {r dir y} {
    set yv [expr {$dir eq "up" ? [dict get $r yt]-0.45 : [dict get $r yd]+0.45}]
    foreach x [dict get $r $dir] { column m2 $x 0.13 $yv $y }
}

# channel
# Every spike net has a met3 track (T) in the channel between the rows above and the spike row. A device
# terminal reaches its track by a met2 lane.
proc track_y {n} { global T; expr {([lindex $T($n) 0]+[lindex $T($n) 1])/2} }
proc lane {x y n} {
    column m2 $x 0.2 $y [expr {[track_y $n]+0.2}]
    S $x [track_y $n] 2 3
}
# A spike passive sits with its top at ytop. A MIM's top plate and its bottom plate's met4 strip run up on
# met4 to their tracks, and a resistor's two heads each go east on met1 to a lane.
proc spike_passive {name x ytop} {
    global M C D
    set cell gk_$name
    lassign $M($cell) k0 l0 k1 l1
    lassign $C($name) n1 n2
    if {[string match cap* [dict get $D($name) gen]]} {
        set cx [expr {$x-$k0}]
        set cy [expr {$ytop-$l1}]
        place $cell $cx $cy
        foreach {xt hw n} [list $cx 0.5 $n1 [expr {$cx+$k1-0.3}] 0.25 $n2] {
            column m4 $xt $hw [expr {$cy+$l1-1.0}] [track_y $n]
            S $xt [track_y $n] 3 4
        }
        return [expr {$cx+$k1+2.0}]
    }
    set rx [expr {$x-$k0}]
    set ry [expr {$ytop-1.0-$l1}]
    place $cell $rx $ry
    set lx [expr {$rx+$k1+0.8}]
    foreach h [lreverse [res_heads $rx $ry $M($cell)]] n [list $n1 $n2] {
        lassign $h x0 y0 x1 y1
        P m1 $x0 $y0 [expr {$lx+0.2}] $y1
        via_column via1 $lx 0.2 $y0 $y1
        lane $lx $y0 $n
        set lx [expr {$lx+0.9}]
    }
    return [expr {$lx+1.1}]
}
# spike MOS: drain strap high, source strap low (or onto the rail) and gate strip above, each to a lane
proc spike_mos {name xl yd} {
    global C rail
    lassign $C($name) nd ng ns
    set m [put_mos gk_$name $xl $yd 0]
    dict with m {}
    set drains {}; set sources {}
    foreach {d s} $xs { lappend drains $d; if {$s ne ""} { lappend sources $s } }
    set hs [expr {max(0.32, min(1.0, ($yt-$yd-0.4)/2))}]
    strap $drains [expr {$yt-0.05-$hs}] [expr {$yt-0.05}] [expr {$xr+0.8}]
    lane [expr {$xr+0.8}] [expr {$yt-0.05-$hs}] $nd
    # narrow fingers leave no room for two straps, so the source strap goes below the diffusion
    if {$yt-$yd >= 2*$hs+0.3} {
        set y0 [expr {$yd+0.05}]; set y1 [expr {$yd+0.05+$hs}]
    } else {
        set y0 [expr {$yd-0.46}]; set y1 [expr {$yd-0.14}]
        foreach x $sources { column m1 $x 0.13 $y0 $yd }
    }
    strap $sources $y0 $y1 [expr {$xr+1.7}]
    if {$ns eq "vdd"} { lappend rail [list [expr {$xr+1.7}] $y1] } else { lane [expr {$xr+1.7}] $y0 $ns }
    lassign $gy g0 g1
    P m1 $xl $g0 [expr {$xr+2.8}] [expr {$g1+0.1}]
    via_column via1 [expr {$xr+2.6}] 0.2 $g0 [expr {$g1+0.1}]
    lane [expr {$xr+2.6}] $g0 $ng
    return [expr {$xr+3.6}]
}
# a group of spike MOS with their gate pads level 1 um under ytop; returns its ring
proc group {names x ytop} {
    global M
    set h 0
    foreach n $names { set h [expr {max($h, [dict get $M(gk_$n) w]+[dict get $M(gk_$n) g1])}] }
    set x0 $x
    set x [expr {$x+1.0}]
    foreach n $names { set x [spike_mos $n $x [expr {$ytop-1.0-[dict get $M(gk_$n) g1]-[dict get $M(gk_$n) w]}]] }
    return [list $x0 [expr {$ytop-1.0-$h-1.5}] $x $ytop]
}

# cells
foreach {name unit} [list xmp $pair_unit xmn $pair_unit xdiode $mirror_unit xtail $mirror_unit] {
    if {[dict get $D($name) nf] % $unit} { error "$name: nf is no multiple of its chunk of $unit fingers" }
    mos gk_$name $name $unit
}
mos gk_pdum xmp $dummy_nf
mos gk_mdum xtail $dummy_nf
foreach name [concat $nmos_group $pmos_group] { mos gk_$name $name [dict get $D($name) nf] }
foreach name [concat $spike_passives xrgp xrgn xrq] { passive gk_$name $name }

load guiska_core -force
box values 0 0 0 0

# pair row, bottom at the origin
set seq [lmap s [pair_seq [expr {[dict get $D(xmp) nf] / $pair_unit}]] {expr {$s eq "A" ? {gk_xmp 0 down} : {gk_xmn 1 up}}}]
set pr [row 0 0 $seq gk_pdum]
set yt [dict get $pr yt]
lassign [dict get $pr x] px0 px1
set gp [gate_bus [dict get $pr top] {*}[dict get $pr topx] top]
set gn [gate_bus [dict get $pr bot] [expr {[lindex [dict get $pr dummies] 0 0]-4.0}] [lindex [dict get $pr botx] 1] bot]
set pring [row_ring $pr [expr {[lindex $gn 0]-0.6}] [expr {[lindex $gp 1]+0.6}]]

# gate resistors
# Both have their east edge at xw. xrgp stands on the gp bus and xrgn hangs from the gn bus, which runs
# on west to its top head. xrgp's top head reaches the ln bus above and xrgn's bottom head the lp bus below.
set xw [expr {[lindex $pring 0]-1.5}]
foreach {name y} [list xrgp [expr {[lindex $gp 0]-[lindex $M(gk_xrgp) 1]}] xrgn [expr {[lindex $gn 1]-[lindex $M(gk_xrgn) 3]}]] {
    set x [expr {$xw-[lindex $M(gk_$name) 2]}]
    place gk_$name $x $y
    lassign [res_heads $x $y $M(gk_$name)] ${name}_bot ${name}_top
}
# gp on met2 from the bus's west end over the dummy and ring to xrgp's bottom head
set gpa [lindex [dict get $pr topx] 0]
V via1 $gpa [lindex $gp 0] [expr {$gpa+0.4}] [lindex $gp 1]
V via1 {*}$xrgp_bot
P m2 [lindex $xrgp_bot 0] [lindex $gp 0] [expr {$gpa+0.4}] [lindex $gp 1]
P m2 [lindex $xrgp_bot 0] [lindex $xrgp_bot 1] [lindex $xrgp_bot 2] [lindex $gp 1]

# ln bus above the ring, lp bus below
set lnb0 [expr {[lindex $pring 3]+0.6}]
set lpb1 [expr {[lindex $pring 1]-0.6}]
set lnb1 [expr {max($lnb0+$bus_h, [lindex $xrgp_top 3]+0.1)}]
set lpb0 [expr {min($lpb1-$bus_h, [lindex $xrgn_bot 1]-0.1)}]
set xv [expr {$xw-([lindex $M(gk_xrgp) 2]-[lindex $M(gk_xrgp) 0])-1.2}]
set bx0 [expr {$xv-0.6}]
plate {m2 m3 m4} $bx0 $lnb0 $px1 $lnb1
plate {m2 m3 m4} $bx0 $lpb0 $px1 $lpb1
fingers $pr up $lnb0
fingers $pr down $lpb1
V via1 {*}$xrgp_top
V via1 {*}$xrgn_bot

# quench along the top of the ln bus, its west head down the met1 column at xv to lp
set xq [expr {$xv-0.2-[lindex $M(gk_xrq) 1]}]
set yq [expr {$lnb1+1.0}]
place gk_xrq $xq $yq 90
lassign [res_heads $xq $yq $M(gk_xrq) 1] rq_w rq_e
V via1 {*}$rq_e
P m2 [lindex $rq_e 0] $lnb1 [lindex $rq_e 2] [lindex $rq_e 3]
column m1 $xv 0.25 [expr {$lpb0+0.5}] [lindex $rq_w 3]
P m1 [expr {$xv-0.25}] [lindex $rq_w 1] [lindex $rq_w 2] [lindex $rq_w 3]
via_column via1 $xv 0.2 [expr {$lpb0+0.5}] [expr {$lpb0+1.0}]

# tail collector and link
# The collector is met3+met4+met5 and 4.4 um tall, for 23 mA at its east end, where all of the tail
# current leaves over the dummy and ring for the mirror.
set link_x0 [expr {[lindex $pring 2]+1.0}]
set link_x1 [expr {$link_x0+$link_w}]
plate {m3 m4 m5} $px0 0.3 $link_x1 [expr {$yt-0.3}]

# mirror row, east of the link
set nd [expr {[dict get $D(xdiode) nf] / $mirror_unit}]
set nt [expr {[dict get $D(xtail) nf] / $mirror_unit}]
set seq [lmap s [mirror_seq $nd $nt] {expr {$s eq "D" ? {gk_xdiode 1 down} : {gk_xtail 1 up}}}]
set mr [row [expr {$link_x1+1.0+0.8+$cgap}] 0 $seq gk_mdum]
lassign [dict get $mr x] mx0 mx1
set mdx0 [lindex [dict get $mr dummies] 0 0]
# dm bus below the row, on west to the drop into the channel
set dm [gate_bus [dict get $mr bot] [expr {$mdx0-2.0}] $mx1 bot]
set mring [row_ring $mr [expr {[lindex $dm 0]-0.6}] [expr {$yt+[dict get $M(gk_mdum) g1]+0.9}]]
fingers $mr down [lindex $dm 0]
foreach x [dict get $mr down] { via_column via1 $x 0.13 {*}$dm }
# tail bus above the row, reaching west over the link
set tb0 [expr {[lindex $mring 3]+0.6}]
set tb1 [expr {$tb0+$bus_h}]
plate {m2 m3 m4} $link_x0 $tb0 $mx1 $tb1
fingers $mr up $tb0
plate {m2 m3 m4} $link_x0 0.3 $link_x1 $tb1

# channel track positions, top to bottom
set nets {dm sb s cs rs}
foreach name [concat $nmos_group $pmos_group $spike_passives] {
    foreach n $C($name) { if {$n ni $nets && $n ni {vdd vss}} { lappend nets $n } }
}
lappend nets vss
set y [expr {min($lpb0, [lindex $mring 1])-2.0}]
foreach n $nets {
    set w [expr {$n eq "vss" ? 2.0 : 0.8}]
    set T($n) [list [expr {$y-$w}] $y]
    set y [expr {$y-$w-0.8}]
}
set ch_x0 [expr {$bx0-1.5}]

# spike row
set sr_top [expr {$y+0.8-2.0}]
set rail {}
set x [expr {$ch_x0+0.5}]
foreach name $spike_passives { set x [spike_passive $name $x $sr_top] }
# NMOS group, p-tap ring tied to the vss track
lassign [group $nmos_group $x $sr_top] gx0 gy0 gx1 gy1
ptap_ring $gx0 $gy0 $gx1 $gy1
ring_tie [expr {$gx0+0.5}] $gy1
V via1 [expr {$gx0+0.3}] [expr {$gy1-0.13}] [expr {$gx0+0.7}] [expr {$gy1+0.13}]
lane [expr {$gx0+0.5}] $gy1 vss
# PMOS group, n-tap ring in its own nwell
lassign [group $pmos_group [expr {$gx1+2.5}] $sr_top] hx0 hy0 hx1 hy1
ntap_ring $hx0 $hy0 $hx1 $hy1
P nwell [expr {$hx0-0.4}] [expr {$hy0-0.4}] [expr {$hx1+0.4}] [expr {$hy1+0.4}]
# vdd rail below the row, with the PMOS sources and the n-tap ring dropping onto it
set rl1 [expr {$hy0-1.5}]
set rl0 [expr {$rl1-$rail_h}]
plate {m2 m3 m4} $hx0 $rl0 $hx1 $rl1
foreach p $rail { lassign $p x y; column m2 $x 0.2 $rl1 $y }
foreach x [list [expr {$hx0+0.5}] [expr {$hx1-0.5}]] {
    ring_tie $x $hy0
    via_column via1 $x 0.13 [expr {$hy0-0.2}] [expr {$hy0+0.2}]
    column m2 $x 0.2 $rl1 $hy0
}

# vss trunk
# It stands east of both the mirror ring and the spike row, because the spike row's lanes rise through
# its height to the tracks. The mirror's source collector runs east onto it.
set trunk_x0 [expr {max([lindex $mring 2], $hx1)+1.0}]
set trunk_x1 [expr {$trunk_x0+$trunk_w}]
plate {m2 m3 m4 m5} $trunk_x0 [lindex $T(vss) 0] $trunk_x1 [expr {$yt-0.3}]
plate {m3 m4 m5} $mx0 0.3 $trunk_x1 [expr {$yt-0.3}]
set xe [lindex $mring 2]
ring_tie $xe [expr {$yt/2}]
column {m1 m2} $xe 0.2 0.6 [expr {$yt-0.6}]
column via1 $xe 0.13 0.6 1.6
column via2 $xe 0.14 [expr {$yt-1.6}] [expr {$yt-0.6}]
# channel tracks, up to the trunk
foreach n $nets {
    lassign $T($n) y0 y1
    P m3 $ch_x0 $y0 [expr {$n eq "vss" ? $trunk_x1 : $trunk_x0-1.5}] $y1
}

# dm drop from the mirror's bus, west of its ring, on met4 to the dm track
set xdm [expr {$mdx0-1.6}]
foreach via {via1 via2 via3} { via_column $via $xdm 0.2 {*}$dm }
column m4 $xdm 0.25 [track_y dm] [lindex $dm 1]
S $xdm [track_y dm] 3 4

# ports
set i 0
foreach {name x y} [list sb [expr {$ch_x0+0.5}] [track_y sb] \
        lp [expr {($bx0+$px1)/2}] [expr {($lpb0+$lpb1)/2}] ln [expr {($bx0+$px1)/2}] [expr {($lnb0+$lnb1)/2}] \
        vdd [expr {($hx0+$hx1)/2}] [expr {($rl0+$rl1)/2}] vss [expr {($trunk_x0+$trunk_x1)/2}] [expr {$yt/2-2.0}]] {
    B $x $y $x $y
    label $name c m3
    port make [incr i]
}

puts "guiska_core bbox (um): [bbox_of]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
