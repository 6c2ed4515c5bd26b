# floorplan, mirrored about the core's pair axis (y = 0) with lp south and ln north
# West to east: lp, ln and ct on the west edge, where the coil sits, then the tank turned (90v) so that its
# spines run east, the feed lanes, the lp and ln links, the trigger under the lp link, the core, and a column
# east of the core with the supply filter turned upright. The decoupling array lies under all of them, with a
# band along its top that carries ct on met4+met5 over vss on met3. ct leaves the west edge just south of lp.
# outp and outn rise to met5 beside the tank, close in on the axis as a pair, run east over the tank and turn
# north between the tank and the links to their pins on the north edge. Both cross the ln plate there and
# nothing else of lp or ln. outp rises one pair pitch east of outn, which makes up for its outer lane at the
# turn, so the two are of equal length.
# The trims, pol and the tank's vss and vdd leave the tank's west side on met3 and pass under lp's pin wire on
# met2. The tank's vdd drops onto the ct wire. The trims, pol and din run east on met2 tracks under the band to
# their pins on the east edge. vss comes off the core's trunk and vdd enters the filter's east head, each on a
# met3+met4 plate from the east edge.
source layout/primitives.tcl

# device table
set D(xfilter) {gen res_generic_po w 48 l 5}
set D(xdecap)  {gen cap_mim_m3_1 w 30 l 30 nx 8 ny 7}   ;# m = nx * ny in the schematic

# wires and clearances
# lp, ln and ct carry the tail current of up to 24 mA, so they keep the width of the tank's spines on
# met3+met4, or go on met4+met5. The core_ sizes are those of the core's own bus, rail and trunk, which the
# wires here overlap.
set bus_w      7.0   ;# lp and ln links and pin wires
set core_bus   8.0   ;# the core's lp and ln buses
set core_rail  7.0   ;# the core's vdd rail
set core_trunk 8.0   ;# the core's vss trunk
set strap_w    16.0  ;# ct strap from the core's vdd rail
set out_w      2.0   ;# outp and outn, met5
set out_pitch  4.0   ;# outp to outn, centre to centre
set trim_w     0.4   ;# trim0, trim1, pol and the tank's vss and vdd
set din_w      0.5
set track_w    0.8   ;# sb
set pin_l      2.0   ;# bare pin metal at the edge (vias would cut the LEF pin short)
set supply_w   8.0   ;# vss plate from the core's trunk
set ct_w       10.0  ;# ct lane from the band up to the ct pin
set ct_h       8.0   ;# ct pin wire
set band_h     6.0
set gap        3.0   ;# a block to a wire
set reach      3.0   ;# a wire's overlap into a block's own wire
set out build/layout/guiska_macro.gds

# blocks: bbox and port labels, in each block's own um
array set ports {guiska_schmitt {din sb vdd vss} guiska_core {sb lp ln vdd vss} guiska_tank {lp ln outp outn trim0 trim1 pol vdd vss}}
foreach cell [array names ports] {
    gds read build/layout/$cell.gds
    load $cell
    box values 0 0 0 0
    set BB($cell) [bbox_of]
    foreach n $ports($cell) {
        findlabel $n
        set L($cell,$n) [lrange [lmap v [box values] {U $v}] 0 1]
    }
}
# a placed block's label and bbox; a block turned by 90v has x and y exchanged
proc at {cell n} {
    global O L
    lassign $O($cell) x y t
    lassign $L($cell,$n) a b
    if {$t} { lassign [list $b $a] a b }
    list [expr {$x+$a}] [expr {$y+$b}]
}
proc edges {cell} {
    global O BB
    lassign $O($cell) x y t
    lassign $BB($cell) a0 b0 a1 b1
    if {$t} { lassign [list $b0 $a0 $b1 $a1] a0 b0 a1 b1 }
    list [expr {$x+$a0}] [expr {$y+$b0}] [expr {$x+$a1}] [expr {$y+$b1}]
}
proc put {cell x y {turn 0}} {
    global O
    set O($cell) [list $x $y $turn]
    place $cell $x $y [expr {$turn ? "90v" : 0}]
}

# device cells
passive gm_filter xfilter
passive gm_decap xdecap
select area mimcap
set CAP [lmap v [select bbox] {U $v}]
select clear
select area m3
set M3 [lmap v [select bbox] {U $v}]
select clear

load guiska_macro -force
box values 0 0 0 0

# tank, its axis on y = 0, east of the drops of outn and outp
set xn [expr {$pin_l + 2.0}]
set xp [expr {$xn + $out_pitch}]
lassign $BB(guiska_tank) a0 b0 a1 b1
set tx0 [expr {$xp + $gap}]
put guiska_tank [expr {$tx0 - $b0}] [expr {-([lindex $L(guiska_tank,lp) 0] + [lindex $L(guiska_tank,ln) 0]) / 2}] 1
lassign [edges guiska_tank] - - tx1 yn
set Xn [expr {$tx1 + $gap + $out_w/2}]
set Xp [expr {$Xn + $out_pitch}]
set xl0 [expr {$Xp + $out_w/2 + $gap}]
set xl1 [expr {$xl0 + $bus_w}]
set xd [expr {$xl1 + 1.5}]   ;# din's drop

# trigger under the lp link, then the core, its pair axis on y = 0
set ycore [expr {-([lindex $L(guiska_core,lp) 1] + [lindex $L(guiska_core,ln) 1]) / 2}]
set ylp [expr {[lindex $L(guiska_core,lp) 1] + $ycore}]
lassign $BB(guiska_schmitt) a0 b0 a1 b1
put guiska_schmitt [expr {$xd + 1.5 - $a0}] [expr {$ylp - $core_bus/2 - $gap - $b1}]
lassign [edges guiska_schmitt] sx0 sy0 sx1 -
set xj [expr {$sx1 + 1.2}]   ;# sb's jog
set cx0 [expr {$xj + $track_w/2 + 1.2}]
put guiska_core [expr {$cx0 - [lindex $BB(guiska_core) 0]}] $ycore
lassign [edges guiska_core] - cy0 cx1 -

# lp and ln: spine to link to the core's bus, and the spine's other end to its pin
foreach n {lp ln} {
    set h [expr {$bus_w/2}]; set H [expr {$core_bus/2}]
    set ys [lindex [at guiska_tank $n] 1]
    set yc [lindex [at guiska_core $n] 1]
    plate {m3 m4} $tx1 [expr {$ys-$h}] $xl1 [expr {$ys+$h}]
    plate {m3 m4} $xl0 [expr {min($ys-$h, $yc-$H)}] $xl1 [expr {max($ys+$h, $yc+$H)}]
    plate {m3 m4} $xl0 [expr {$yc-$H}] $cx0 [expr {$yc+$H}]
    P {m3 m4} $cx0 [expr {$yc-$H}] [expr {$cx0+$reach}] [expr {$yc+$H}]
    P {m3 m4} 0 [expr {$ys-$h}] $pin_l [expr {$ys+$h}]
    plate {m3 m4} $pin_l [expr {$ys-$h}] $tx0 [expr {$ys+$h}]
    P {m3 m4} $tx0 [expr {$ys-$h}] [expr {$tx0+$reach}] [expr {$ys+$h}]
}

# outp and outn: up to met5 at their drop, to the axis, east over the tank and north to the edge
set half [expr {$out_w/2}]
foreach {n x X s} [list outn $xn $Xn 1 outp $xp $Xp -1] {
    set y [lindex [at guiska_tank $n] 1]
    set ya [expr {$s*$out_pitch/2}]
    P m3 [expr {$x-$half}] [expr {$y-$half}] $tx0 [expr {$y+$half}]
    S $x $y 3 5
    P m5 [expr {$x-$half}] $y [expr {$x+$half}] [expr {$ya-$s*$half}]
    P m5 [expr {$x-$half}] [expr {$ya-$half}] [expr {$X+$half}] [expr {$ya+$half}]
    P m5 [expr {$X-$half}] [expr {$ya-$half}] [expr {$X+$half}] $yn
}

# sb: east from the trigger, up the jog and into the core's track
lassign [at guiska_schmitt sb] x y
lassign [at guiska_core sb] - yc
set t [expr {$track_w/2}]
P m3 [expr {$x-0.1}] [expr {$y-$t}] [expr {$xj+$t}] [expr {$y+$t}]
P m3 [expr {$xj-$t}] [expr {min($y,$yc)-$t}] [expr {$xj+$t}] [expr {max($y,$yc)+$t}]
P m3 [expr {$xj-$t}] [expr {$yc-$t}] [expr {$cx0+$reach}] [expr {$yc+$t}]

# ct pin wire, south of lp, east to its lane
set yc1 [expr {[lindex [at guiska_tank lp] 1] - $bus_w/2 - $gap}]
set yc0 [expr {$yc1 - $ct_h}]
set xc1 [expr {$tx0 + $ct_w}]
P {m4 m5} 0 $yc0 $pin_l $yc1
plate {m4 m5} $pin_l $yc0 $xc1 $yc1

# supply filter east of the core, upright, its bottom level with the core's
lassign $M(gm_filter) a0 b0 a1 b1
set rx [expr {$cx1 + $gap - $b0}]
set ry [expr {$cy0 + $a1}]
place gm_filter $rx $ry 90
lassign [res_heads $rx $ry $M(gm_filter) 1] hw he
foreach via {via1 via2 via3} { V $via {*}$hw; V $via {*}$he }
set fx0 [expr {$rx + $b0}]
set fx1 [expr {$rx + $b1}]

# band, decoupling array and the east edge
set ytop [expr {min($cy0, $sy0) - $gap}]
set yb0 [expr {$ytop - $band_h}]
lassign $M(gm_decap) a0 b0 a1 b1
set ax [expr {-$a0}]
set ay [expr {$yb0 - 0.5 - $b1}]
place gm_decap $ax $ay
# the band runs on past the array where the core's trunk and the filter stand beyond it
set xband [expr {max($ax+$a1, $fx1)}]
plate {m4 m5} 0 $yb0 $xband $ytop
set xe [expr {max($ax + $a1, $fx1 + $reach + $pin_l)}]
# top plates up into the band, between the bottom plates' met4 strips; vss on a met3 sheet under it all
lassign $CAP c0 - c1 -
set nx [dict get $D(xdecap) nx]
set w [dict get $D(xdecap) w]
set pitch [expr {$nx > 1 ? ($c1 - $c0 - $w) / ($nx - 1) : 0}]
for {set i 0} {$i < $nx} {incr i} {
    set x [expr {$ax + $c0 + $i*$pitch}]
    P m4 [expr {$x+1.0}] [expr {$ay+$b1-0.2}] [expr {$x+$w-1.0}] $yb0
}
lassign $M3 m0 n0 m1 -
P m3 [expr {$ax+$m0}] [expr {$ay+$n0}] [expr {$ax+$m1}] $ytop
P m3 [expr {$ax+$m0}] $yb0 $xband $ytop

# straps onto the band
plate {m4 m5} $tx0 $yb0 $xc1 $yc1
# trigger: ct on met4 from its top rail over its west end, vss on met3 from its bottom rail
lassign [at guiska_schmitt vdd] - y
Vfill via3 [expr {$sx0+0.3}] [expr {$y-1.0}] [expr {$sx0+4.3}] [expr {$y+1.0}]
P m4 [expr {$sx0+0.3}] $yb0 [expr {$sx0+4.3}] [expr {$y+0.8}]
lassign [at guiska_schmitt vss] - y
P m3 $sx0 $yb0 $sx1 $y
# core: ct from its vdd rail, vss from its trunk. Where a strap overlaps the core's own plate it has no vias,
# since two sets of cuts would clash.
lassign [at guiska_core vdd] x y
set s [expr {$strap_w/2}]
plate {m4 m5} [expr {$x-$s}] $yb0 [expr {$x+$s}] [expr {$y-$core_rail/2}]
P m4 [expr {$x-$s}] $yb0 [expr {$x+$s}] $y
lassign [at guiska_core vss] x y
set s [expr {$core_trunk/2}]
P m3 [expr {$x-$s}] $yb0 [expr {$x+$s}] $y
P m4 [expr {$x-$s}] [expr {$ytop+0.5}] [expr {$x+$s}] $y
Vfill via3 [expr {$x-$s}] [expr {$ytop+0.5}] [expr {$x+$s}] $cy0
# filter: ct on met4 from the west head over the resistor, short of the east head's vias
P m4 $fx0 $yb0 [expr {[lindex $he 0]-0.5}] [lindex $hw 3]

# vss and vdd plates to the east edge
set h [expr {$supply_w/2}]
set yvss [lindex [at guiska_core vss] 1]
P {m3 m4} [expr {$cx1-$reach}] [expr {$yvss-$h}] $cx1 [expr {$yvss+$h}]
plate {m3 m4} $cx1 [expr {$yvss-$h}] [expr {$xe-$pin_l}] [expr {$yvss+$h}]
plate {m3 m4} [lindex $he 2] [lindex $he 1] [expr {$xe-$pin_l}] [lindex $he 3]
foreach {y0 y1} [list [expr {$yvss-$h}] [expr {$yvss+$h}] [lindex $he 1] [lindex $he 3]] {
    P {m3 m4} [expr {$xe-$pin_l}] $y0 $xe $y1
}

# tracks under the band, din on top, pol 1.5 um below it and the trims below pol, clear of din's edges
set ydin [expr {$ytop - 1.0}]
array set track [list pol [expr {$ytop - 2.5}] trim0 [expr {$ytop - 4.0}] trim1 [expr {$ytop - 5.0}]]

# trims, pol and the tank's vss and vdd: west on met3 to their drops, then south on met2 under lp and ct;
# the trims and pol east along their tracks, vss up onto the band's met3 and vdd up into the ct wire
set t [expr {$trim_w/2}]
set track(vss) $ydin
set track(vdd) [expr {($yc0+$yc1)/2}]
foreach {n x} [list vss [expr {$pin_l+1.0}] trim1 [expr {$pin_l+2.0}] trim0 [expr {$pin_l+3.0}] \
        pol [expr {$pin_l+4.0}] vdd [expr {$pin_l+5.0}]] {
    set y [lindex [at guiska_tank $n] 1]
    set yt $track($n)
    P m3 [expr {$x-$t}] [expr {$y-$t}] $tx0 [expr {$y+$t}]
    via_column via2 $x 0.14 [expr {$y-0.5}] [expr {$y+0.5}]
    P m2 [expr {$x-$t}] [expr {$yt-$t}] [expr {$x+$t}] $y
    if {$n eq "vss"} {
        via_column via2 $x 0.14 [expr {$yt-0.5}] [expr {$yt+0.5}]
    } elseif {$n eq "vdd"} {
        S $x $yt 2 4
    } else {
        P m2 [expr {$x-$t}] [expr {$yt-$t}] $xe [expr {$yt+$t}]
    }
}

# din: from the trigger's west end down its drop to the top track
lassign [at guiska_schmitt din] x y
set t [expr {$din_w/2}]
P m1 [expr {$xd-0.2}] [expr {$y-0.15}] $x [expr {$y+0.15}]
V via1 [expr {$xd-0.13}] [expr {$y-0.13}] [expr {$xd+0.13}] [expr {$y+0.13}]
P m2 [expr {$xd-$t}] [expr {$ydin-$t}] [expr {$xd+$t}] [expr {$y+0.2}]
P m2 [expr {$xd-$t}] [expr {$ydin-$t}] $xe [expr {$ydin+$t}]

# ports at the edges, with their direction and use for the LEF abstract
set xpin [expr {$xe - 0.5}]
set i 0
foreach {n layer x y class} [list vdd m4 $xpin $ry inout vss m4 $xpin $yvss inout din m2 $xpin $ydin input \
        pol m2 $xpin $track(pol) input trim0 m2 $xpin $track(trim0) input trim1 m2 $xpin $track(trim1) input \
        outp m5 $Xp [expr {$yn-0.5}] output outn m5 $Xn [expr {$yn-0.5}] output \
        lp m4 0.5 [lindex [at guiska_tank lp] 1] inout ln m4 0.5 [lindex [at guiska_tank ln] 1] inout \
        ct m4 0.5 [expr {($yc0+$yc1)/2}] inout] {
    B $x $y $x $y
    label $n c $layer
    port make [incr i]
    port $n class $class
}
port vdd use power
port vss use ground

select top cell
puts "guiska_macro bbox (um): [bbox_of]"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
file mkdir build/lef
lef write build/lef/guiska_macro.lef -hide
puts "wrote build/lef/guiska_macro.lef"
quit -noprompt
