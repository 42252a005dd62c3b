# Preamplifier: LVT pair quad, res_high_po loads, tail array and hold logic, drawn in Magic from the kit's generators

set outdir build/layout/mag
file mkdir $outdir
cd $outdir
file delete preamp.mag ../preamp.gds
drc off
snap internal

# Drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.45; square metal3 $x $y 0.45; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32 }
proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} { port make $index }
}

# Generated transistors, one cell for each size. Offsets from the cell centre
# follow the generator with topc 1 botc 0: the ring's centre line sits hx and
# hy out, the gate pads 0.51 um (0.515 um in a PMOS) below the top ring line,
# and the source and drain strips start 0.475 um above the bottom one.
proc mos {type w l nf} {
    set key $type/$w/$l/$nf
    if {![info exists ::mos($key)]} {
        set device [dict get {n nfet_01v8 p pfet_01v8 nlvt nfet_01v8_lvt plvt pfet_01v8_lvt} $type]
        set ::mos($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf topc 1 botc 0 guard 1]
    }
    return $::mos($key)
}
proc half_x {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}] }
proc half_y {type w} { return [expr {$w / 2.0 + ([string match p* $type] ? 0.655 : 0.63)}] }

# Channels: horizontal met2 tracks at a 0.6 um pitch, from the cursor down.
# Nets joined by a slash share a track where their spans never meet.
set cursor 0.0
proc channel {name entries} {
    foreach entry $entries {
        set ::cursor [expr {$::cursor - 0.6}]
        foreach net [split $entry /] { set ::track($name,$net) $::cursor }
    }
    set ::cursor [expr {$::cursor - 0.6}]
}
proc track_y {name net} { return $::track($name,$net) }
proc reach {name net x} { lappend ::reach($name,$net) $x }

# One transistor, its top ring line at ytop: gate pads to the gate channel,
# each source and drain strip (left to right) and the ring to the device
# channel. In a flipped band the gates face down and the strips go up. A
# dummy (no gate) has its gate tied to the middle strip.
set flip 0
proc device {name type w l nf x ytop gate strips body} {
    set hx [half_x $l $nf]
    set hy [half_y $type $w]
    set yc [expr {$ytop - $hy}]
    set up [expr {$::flip ? -1 : 1}]
    place [mos $type $w $l $nf] $name $x $yc [expr {$::flip ? "v" : 0}]
    set pitch [expr {$l + 0.29}]
    set ypad [expr {$yc + $up * ($hy - ([string match p* $type] ? 0.515 : 0.51))}]
    set ystrip [expr {$yc - $up * ($hy - 0.475)}]
    set yfar [expr {$ystrip + $up * $w}]

    set gx1 [expr {$x - ($nf - 1) * $pitch / 2.0 - 0.16}]
    set gx2 [expr {$x + ($nf - 1) * $pitch / 2.0 + 0.16}]
    rect metal1 $gx1 [expr {$ypad - 0.115}] $gx2 [expr {$ypad + 0.115}]
    if {$gate eq ""} {
        rect metal1 [expr {$x - 0.115}] [expr {$yfar - $up * 0.1}] [expr {$x + 0.115}] $ypad
    } else {
        set yg [track_y $::gates $gate]
        rect metal1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] $yg
        via1 $x $yg
        reach $::gates $gate $x
    }

    set i 0
    foreach net $strips {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set yt [track_y $::devices $net]
        rect metal1 [expr {$sx - 0.115}] $yt [expr {$sx + 0.115}] [expr {$ystrip + $up * 0.1}]
        via1 $sx $yt
        reach $::devices $net $sx
        incr i
    }

    set bx [expr {$x - $hx}]
    set yt [track_y $::devices $body]
    rect viali [expr {$bx - 0.085}] [expr {$yc - 0.085}] [expr {$bx + 0.085}] [expr {$yc + 0.085}]
    rect metal1 [expr {$bx - 0.115}] $yt [expr {$bx + 0.115}] [expr {$yc + $up * 0.145}]
    via1 $bx $yt
    reach $::devices $body $bx
}

# A band of devices with their tops in line, given as name type w l nf x
# gate strips body
proc band {ytop list} {
    foreach {name type w l nf x gate strips body} $list {
        device $name $type $w $l $nf $x $ytop $gate $strips $body
    }
}

# Hold logic, as columns of one PMOS over one NMOS on the same gate net, left
# to right. The chain and the switch gates sit side by side, so every logic
# net stays local, and the switch gate nets leave from the left end.
set logic {
    connectbarp p 0.84 0.15 connect {vdd connectbar}  connectbarn n 0.84 0.15 connect {vss connectbar}
    connectp1 p 2.52 0.15 hold {vdd connectstack}  connectn1 n 0.42 0.15 hold {vss connect}
    connectp2 p 2.52 0.15 holdlate {connectstack connect}  connectn2 n 0.42 0.15 holdlate {vss connect}
    parkbarp2 p 0.42 0.15 holdlate {parkbar vdd}  parkbarn2 n 0.42 0.15 holdlate {parkstack vss}
    parkbarp1 p 1.26 0.15 hold {vdd parkbar}  parkbarn1 n 0.42 0.15 hold {parkstack parkbar}
    parkp p 0.84 0.15 parkbar {vdd park}  parkn n 1.26 0.15 parkbar {vss park}
    delay4p p 1.68 0.15 delay3 {vdd holdlate}  delay4n n 0.84 0.15 delay3 {vss holdlate}
    delay3p p 1.68 0.15 delay2 {vdd delay3}  delay3n n 0.84 0.15 delay2 {vss delay3}
    delay2p p 1.68 0.15 delay1 {vdd delay2}  delay2n n 0.84 0.15 delay1 {vss delay2}
    delay1p p 1.68 0.15 hold {vdd delay1}  delay1n n 0.84 0.15 hold {vss delay1}
    modebarp p 0.84 0.15 mode {vdd modebar}  modebarn n 0.42 0.15 mode {vss modebar}
}
set x -14.2
set last 0
set column 0
set pheight 0
set nheight 0
foreach {pname ptype pw pl pgate pstrips nname ntype nw nl ngate nstrips} $logic {
    set hx [half_x [expr {max($pl, $nl)}] 1]
    if {$last} { set x [expr {$x + $last + $hx + 0.52}] }
    set logicx([incr column]) $x
    set last $hx
    set pheight [expr {max($pheight, 2 * [half_y p $pw])}]
    set nheight [expr {max($nheight, 2 * [half_y n $nw])}]
}

# Bias devices, in a row of their own under the logic and right of the chain
set bias {
    replica nlvt 2.25 0.36 vcm {mirror ibias}
    modepass n 1 0.15 mode {biasfast ibias}
    modeoff n 0.42 0.15 modebar {vss biasfast}
}
set x 9.5
set last 0
foreach {name type w l gate strips} $bias {
    set hx [half_x $l 1]
    if {$last} { set x [expr {$x + $last + $hx + 0.52}] }
    set position($name) $x
    set last $hx
}

# Columns: one met3 line for each net that leaves its channel, landing on
# every track of that net. Two sides of the pair mirror each other. The
# switch gate nets are kept apart, with vdd between connect and connectbar.
# A logic input's column stands on its gates, so their pads need no track.
# connect rises outside vdd, because a column at the logic's left end couples
# about 0.2 fF more to gatep than to gaten.
set columns [list \
    vdd -16.5  vss 16.5 \
    outn -3.0  outp 3.0  gatep -6.4  gaten 6.4  tail 0.0 \
    connect -18.0  connectbar [expr {$logicx(1) - 1.5}]  vcm [expr {$logicx(1) - 0.75}] \
    park [expr {($logicx(6) + $logicx(7)) / 2.0}]  parkbar $logicx(6) \
    ibias 8.2  biasfast 9.0  mirror 10.0 \
    hold $logicx(2)  holdlate $logicx(4) \
    delay3 $logicx(7)  delay2 $logicx(8)  delay1 $logicx(9) \
    mode $logicx(11)  modebar $position(modeoff)]

load preamp
box 0 0 0 0

# Loads: loadn, loadp and a dummy each side in one ring. The dummies have
# both ends on the ring, so they stay out of the comparison.
set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 16.2 nx 4 guard 1]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
# Load cell offsets: ring line 10.745 um out (outer edge 10.83), end pads
# centred 9.1 um out, resistors at 0.945 and 2.835 um
channel top {vdd}
set yload [expr {$cursor - 10.83 - 0.4}]
set cursor [expr {$yload - 10.83 - 0.2}]
channel upper {outn/outp vss connectbar vss@2 connect gatep/gaten}
place $loads loads 0 $yload
set ypad 9.1
rect metal1 -0.945 [expr {$yload + $ypad - 0.3}] 0.945 [expr {$yload + $ypad + 0.3}]
rect metal1 -0.15 [expr {$yload + $ypad}] 0.15 [track_y top vdd]
via1 0 [track_y top vdd]
reach top vdd 0
foreach side {-1 1} net {outn outp} {
    set x [expr {$side * 0.945}]
    rect metal1 [expr {$x - 0.15}] [track_y upper $net] [expr {$x + 0.15}] [expr {$yload - $ypad}]
    via1 $x [track_y upper $net]
    reach upper $net $x
    # Dummy ends onto the ring, and the ring down to vss
    foreach y [list [expr {$yload + $ypad}] [expr {$yload - $ypad}]] {
        rect metal1 [expr {$side * 4.335}] [expr {$y - 0.15}] [expr {$side * 3.4}] [expr {$y + 0.15}]
        square viali [expr {$side * 4.19}] $y 0.17
    }
    set x [expr {$side * 3.6}]
    square viali $x [expr {$yload - 10.745}] 0.17
    rect metal1 [expr {$x - 0.115}] [track_y upper vss] [expr {$x + 0.115}] [expr {$yload - 10.6}]
    via1 $x [track_y upper vss]
    reach upper vss $x
}

# Band-limit MIMs beside the loads, mirrored with their top plates inwards:
# top plate on a met4 strap down to the output track, bottom plate on a met3
# tab down to vss
set ymim [expr {$yload - 10.83 + 2.5}]
foreach side {-1 1} net {outn outp} orientation {h 0} {
    set x [expr {$side * 5.6}]
    place $mim band$net $x $ymim $orientation
    set xs [expr {$x - $side * 0.73}]
    rect metal4 [expr {$xs - 0.25}] $ymim [expr {$xs + 0.25}] [track_y upper $net]
    via3 $xs [track_y upper $net]
    via2 $xs [track_y upper $net]
    reach upper $net $xs
    set xs [expr {$x + $side * 1.0}]
    rect metal3 [expr {$xs - 0.25}] [expr {$ymim - 1.0}] [expr {$xs + 0.25}] [track_y upper vss]
    via2 $xs [track_y upper vss]
    reach upper vss $xs
}

# Pair quad, ABBA over two rows with a dummy at each end (A is pairp on gatep
# and outn, B is pairn). Units are 9 um as two 4.5/0.36 fingers, drain in the
# middle. The second row is flipped, so both rows reach one channel between
# them and the outputs stay short. Input gates sit outside the first row,
# park switches outside the second, each side the mirror of the other. Where
# a stub of each row lands at the same x, the upper row's track lies above.
set unit {nlvt 4.5 0.36 2}
set gates upper
set devices middle
set ytop [expr {$cursor - 0.2}]
set cursor [expr {$ytop - 5.76 - 0.2}]
channel middle {inp/inn outp/outn vdd vss tail gatep/gaten outn@2 vcm outp@2}
band $ytop [list \
    gatepp plvt 4 0.35 1 -11.0 connectbar {inp gatep} vdd \
    gatepn nlvt 4 0.15 1 -8.0 connect {inp gatep} vss \
    dummy1a {*}$unit -4.5 {} {vss vss vss} vss \
    pairp1 {*}$unit -1.5 gatep {tail outn tail} vss \
    pairn1 {*}$unit 1.5 gaten {tail outp tail} vss \
    dummy1b {*}$unit 4.5 {} {vss vss vss} vss \
    gatenn nlvt 4 0.15 1 8.0 connect {gaten inn} vss \
    gatenp plvt 4 0.35 1 11.0 connectbar {gaten inn} vdd]

set flip 1
set gates lower
set ytop [expr {$cursor - 0.2}]
set cursor [expr {$ytop - 5.76 - 0.2}]
# park stays off the gate tracks, behind vss and a spare track
channel lower {gatep gaten vss@3 - park vss@4 parkbar biasfast ibias}
band $ytop [list \
    parkpp plvt 0.42 0.35 1 -11.0 parkbar {vcm gatep} vdd \
    parkpn nlvt 0.42 0.15 1 -8.0 park {vcm gatep} vss \
    dummy2a {*}$unit -4.5 {} {vss vss vss} vss \
    pairn2 {*}$unit -1.5 gaten {tail outp@2 tail} vss \
    pairp2 {*}$unit 1.5 gatep {tail outn@2 tail} vss \
    dummy2b {*}$unit 4.5 {} {vss vss vss} vss \
    parknn nlvt 0.42 0.15 1 8.0 park {gaten vcm} vss \
    parknp plvt 0.42 0.35 1 11.0 parkbar {gaten vcm} vdd]
set flip 0

# Tail array: 16 units and the reference in its centre, the slow-mode group
# next to the reference. Its gates share the channel below the pair.
set gates lower
set devices tail
set ytop [expr {$cursor - 0.2}]
set cursor [expr {$ytop - 5.26 - 0.2}]
channel tail {vss tail mirror}
set names {tail2a tail2b tail2c tail2d tail3a tail3b tail1a tail1b reference tail1c tail1d tail3c tail3d tail4a tail4b tail4c tail4d}
set list {}
set i 0
foreach name $names {
    set x [expr {($i - 8) * 2.4}]
    if {$name eq "reference"} {
        lappend list $name n 4 0.5 1 $x ibias {vss mirror} vss
    } elseif {[string match tail1* $name]} {
        lappend list $name n 4 0.5 1 $x ibias {vss tail} vss
    } else {
        lappend list $name n 4 0.5 1 $x biasfast {vss tail} vss
    }
    incr i
}
band $ytop $list

# Shields between switch gate nets that swing the other way
foreach {name net} {upper vss@2 lower vss@3} {
    reach $name $net [expr {$logicx(1) - 1.5}]
    reach $name $net 11.5
}

# Input gate screens
# A vss column each side keeps the switch columns off the input gates, and
# vss on the gate track keeps the connect track off gatepp and gatenp. Every
# switch net must couple equally to gatep and gaten (and to inp and inn),
# since the difference is charge put on one top plate while it floats.
set top [track_y upper vss@2]
set bottom [track_y lower vss@3]
set y [track_y upper gatep]
foreach side {-1 1} {
    set x [expr {$side * 13.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.225}] [expr {$x + 0.2}] [expr {$top + 0.225}]
    via2 $x $top
    via2 $x $bottom
    via2 $x $y
    rect metal2 [expr {$x + $side * 0.2}] [expr {$y - 0.1}] [expr {$side * 8.7}] [expr {$y + 0.1}]
}

# Narrow vss between park and parkbar, so park keeps its falling edge
set y [track_y lower vss@4]
rect metal2 -8.8 [expr {$y - 0.1}] 16.7 [expr {$y + 0.1}]
via2 16.5 $y

# Hold logic: PMOS row with its gates above, NMOS row flipped with its gates
# below, and both rows' drains on the channel between them. At every x the
# PMOS strip lands above the NMOS one. The bias row below shares the NMOS
# gate channel.
channel logictop {hold connect/holdlate/parkbar/delay3/delay2/delay1/mode}
set ptop [expr {$cursor - 0.2}]
set cursor [expr {$ptop - $pheight - 0.2}]
channel logicmid {vdd connectbar/connectstack/holdlate connect/parkbar/delay3/delay1/modebar parkstack/park/delay2 vss}
set ntop [expr {$cursor - 0.2}]
set cursor [expr {$ntop - $nheight - 0.2}]
channel logicbottom {connect/holdlate/parkbar/delay3/delay2/delay1/mode/modebar hold vcm}
set pmos {}
set nmos {}
set column 0
foreach {pname ptype pw pl pgate pstrips nname ntype nw nl ngate nstrips} $logic {
    set x $logicx([incr column])
    lappend pmos $pname $ptype $pw $pl 1 $x $pgate $pstrips vdd
    lappend nmos $nname $ntype $nw $nl 1 $x $ngate $nstrips vss
    set position($nname) $x
}
set devices logicmid
set gates logictop
band $ptop $pmos
set flip 1
set gates logicbottom
band $ntop $nmos
set flip 0
set hx [half_x 0.15 1]
rect nwell [expr {$logicx(1) - $hx - 0.265}] [expr {$ptop - $pheight - 0.265}] [expr {$logicx($column) + $hx + 0.265}] [expr {$ptop + 0.265}]

set ytop [expr {$cursor - 0.2}]
set cursor [expr {$ytop - 3.51 - 0.2}]
channel bias {vss biasfast ibias mirror}
set devices bias
set list {}
foreach {name type w l gate strips} $bias {
    lappend list $name $type $w $l 1 $position($name) $gate $strips vss
}
band $ytop $list

# Tracks, out to their columns, and the columns
foreach key [lsort [array names reach]] {
    lassign [split $key ,] name net
    set y [track_y $name $net]
    set net [lindex [split $net @] 0]
    set xs $reach($key)
    if {[dict exists $columns $net]} {
        set x [dict get $columns $net]
        lappend xs $x
        via2 $x $y
        lappend span($net) $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
}
foreach net [array names span] {
    set x [dict get $columns $net]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$span($net)] - 0.225}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$span($net)] + 0.225}]
}

# Ports, in the order of the schematic
pin inp metal2 -11.0 [track_y middle inp] 1
pin inn metal2 11.0 [track_y middle inn] 2
pin outp metal3 3.0 [track_y middle outp] 3
pin outn metal3 -3.0 [track_y middle outn] 4
pin ibias metal3 [dict get $columns ibias] [track_y lower ibias] 5
pin mode metal2 $position(modepass) [track_y logicbottom mode] 6
pin hold metal2 $position(delay1n) [track_y logicbottom hold] 7
pin vcm metal3 [dict get $columns vcm] [track_y middle vcm] 8
pin vdd metal3 [dict get $columns vdd] [track_y top vdd] 9
pin vss metal3 16.5 [track_y upper vss] 10

# Output: the .mag tree here, and a GDS beside it
select top cell
writeall force
gds write ../preamp.gds
quit -noprompt
