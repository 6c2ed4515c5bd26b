# floorplan, mirrored about the core's pair axis (y = 0) with lp south and ln north
# West to east: the pins, the tank turned (90v) so that its spines run east, the lp and ln links, the trigger
# under the lp link, and the core. The decoupling array lies under all of them, with a band along its top that
# carries ct on met4+met5 over vss on met3; every block drops its ct and vss straps onto that band.
# Every pin is on the west edge, where the coil sits: ln, outn, trim1, trim0, outp, lp, then ct, vss, din, vdd.
# The links from the spines to the core's buses are mirror images. The tank's vss leaves between its trim wires
# and crosses both spines' pin wires on a met5 lane that is symmetric about the axis, then drops to met3 south
# of lp, so that lp and ln see the same crossing.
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
set out_w      2.0   ;# outp and outn
set trim_w     0.4   ;# trim0, trim1 and the tank's vss
set track_w    0.8   ;# sb
set pin_l      2.0   ;# bare pin metal at the west edge (vias would cut the LEF pin short)
set vss_w      3.0   ;# vss lane east of the pins
set ct_w       10.0  ;# ct lane from the band up to the ct pin
set ct_h       8.0   ;# ct pin wire
set vdd_h      3.0   ;# vdd pin wire, met2
set band_h     6.0
set gap        3.0   ;# a block to a wire
set reach      3.0   ;# a wire's overlap into a block's own wire
set out build/layout/guiska_macro.gds

# blocks: bbox and port labels, in each block's own um
array set ports {guiska_schmitt {din sb vdd vss} guiska_core {sb lp ln vdd vss} guiska_tank {lp ln outp outn trim0 trim1 vss}}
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

# tank, its axis on y = 0
lassign $BB(guiska_tank) a0 b0 a1 b1
set tx0 [expr {$pin_l + $vss_w + $gap}]
put guiska_tank [expr {$tx0 - $b0}] [expr {-([lindex $L(guiska_tank,lp) 0] + [lindex $L(guiska_tank,ln) 0]) / 2}] 1
lassign [edges guiska_tank] - - tx1 -
set xl0 [expr {$tx1 + $gap}]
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
lassign [edges guiska_core] - cy0 - -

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
foreach {n w} [list outp $out_w outn $out_w trim0 $trim_w trim1 $trim_w] {
    set y [lindex [at guiska_tank $n] 1]
    P m3 0 [expr {$y-$w/2}] $tx0 [expr {$y+$w/2}]
}

# sb: east from the trigger, up the jog and into the core's track
lassign [at guiska_schmitt sb] x y
lassign [at guiska_core sb] - yc
set t [expr {$track_w/2}]
P m3 [expr {$x-0.1}] [expr {$y-$t}] [expr {$xj+$t}] [expr {$y+$t}]
P m3 [expr {$xj-$t}] [expr {min($y,$yc)-$t}] [expr {$xj+$t}] [expr {max($y,$yc)+$t}]
P m3 [expr {$xj-$t}] [expr {$yc-$t}] [expr {$cx0+$reach}] [expr {$yc+$t}]

# vss lane: met5 across both pin wires and symmetric about the tank's vss, on a stack there and another
# just south of lp (its met4 0.3 um clear of lp's, its met5 reaching 1.01 um from its centre)
set xv [expr {$pin_l + $vss_w/2}]
set yv [expr {[lindex [at guiska_tank lp] 1] - $bus_w/2 - 1.3}]
set ye [expr {$yv - 1.01}]
set yt [lindex [at guiska_tank vss] 1]
P m3 $xv [expr {$yt-$trim_w/2}] $tx0 [expr {$yt+$trim_w/2}]
S $xv $yt 3 5
S $xv $yv 3 5
P m5 $pin_l $ye [expr {$pin_l+$vss_w}] [expr {2*$yt-$ye}]

# pins south of lp: ct (met4+met5, east to its lane, 1.6 um of met5 spacing under the vss lane), vss (met3),
# din and vdd (met2)
set yc1 [expr {$ye - 1.6}]
set yc0 [expr {$yc1 - $ct_h}]
set xc1 [expr {$tx0 + $ct_w}]
P {m4 m5} 0 $yc0 $pin_l $yc1
plate {m4 m5} $pin_l $yc0 $xc1 $yc1
set yvss [expr {$yc0 - 3.0}]
P m3 0 [expr {$yvss-2.0}] [expr {$pin_l+$vss_w}] [expr {$yvss+2.0}]
set ydin [expr {$yvss - 3.5}]
lassign [at guiska_schmitt din] x y
P m1 [expr {$xd-0.2}] [expr {$y-0.15}] $x [expr {$y+0.15}]
V via1 [expr {$xd-0.13}] [expr {$y-0.13}] [expr {$xd+0.13}] [expr {$y+0.13}]
P m2 [expr {$xd-0.25}] [expr {$ydin-0.25}] [expr {$xd+0.25}] [expr {$y+0.2}]
P m2 0 [expr {$ydin-0.25}] [expr {$xd+0.25}] [expr {$ydin+0.25}]

# supply filter east of the ct lane: vdd from its top head west to the pin, ct from its bottom head down
set yr1 [expr {$ydin - 1.5}]
lassign $M(gm_filter) a0 b0 a1 b1
set rx [expr {$xc1 + $gap - $a0}]
set ry [expr {$yr1 - 1.0 - $b1}]
place gm_filter $rx $ry
lassign [res_heads $rx $ry $M(gm_filter)] hb ht
foreach via {via1 via2 via3} { V $via {*}$hb }
V via1 {*}$ht
P m2 [lindex $ht 0] [lindex $ht 1] [lindex $ht 2] $yr1
P m2 0 [expr {$yr1-$vdd_h}] [lindex $ht 0] $yr1

# band and decoupling array
set ytop [expr {min($cy0, $sy0, $ry+$b0) - $gap}]
set yb0 [expr {$ytop - $band_h}]
lassign $M(gm_decap) a0 b0 a1 b1
set ax [expr {-$a0}]
set ay [expr {$yb0 - 0.5 - $b1}]
place gm_decap $ax $ay
plate {m4 m5} 0 $yb0 [expr {$ax+$a1}] $ytop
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

# straps onto the band
P m3 $pin_l $yb0 [expr {$pin_l+$vss_w}] $yv
plate {m4 m5} $tx0 $yb0 $xc1 $yc1
P m4 [lindex $hb 0] $yb0 [lindex $hb 2] [lindex $hb 3]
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

# ports, on the west edge, with their direction and use for the LEF abstract
set i 0
foreach {n layer y class} [list vdd m2 [expr {$yr1-$vdd_h/2}] inout vss m3 $yvss inout din m2 $ydin input \
        trim0 m3 [lindex [at guiska_tank trim0] 1] input trim1 m3 [lindex [at guiska_tank trim1] 1] input \
        outp m3 [lindex [at guiska_tank outp] 1] output outn m3 [lindex [at guiska_tank outn] 1] output \
        lp m4 [lindex [at guiska_tank lp] 1] inout ln m4 [lindex [at guiska_tank ln] 1] inout \
        ct m4 [expr {($yc0+$yc1)/2}] inout] {
    B 0.5 $y 0.5 $y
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
