# Double-tail comparator latch, drawn in Magic from the kit's generators

set outdir build/layout/mag
file mkdir $outdir
cd $outdir
file delete latch.mag ../latch.gds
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
proc viali_at {x y} { rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
proc wire1 {x1 y1 x2 y2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect metal1 [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect metal1 $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}
proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.45; square metal3 $x $y 0.45; square via2 $x $y 0.28 }
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# Generated devices, one for each size and gate side, each in its own guard ring
proc device_cell {type w l gateside} {
    set key $type/$w/$l/$gateside
    if {![info exists ::cells($key)]} {
        set top [expr {$gateside eq "up"}]
        set ::cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf 1 topc $top botc [expr {1 - $top}] guard 1]
    }
    return $::cells($key)
}

# Routing plan. Every drain faces the channel M between the rows, which
# holds every gate track too: a landing row L next to the NMOS row and U
# next to the PMOS row take the drains, and met3 straps join them to the
# gate tracks. Sources and bodies run outwards to the rails in B and T. A p
# net shares its row with its n twin where the two never overlap. Tracks are
# met2 at 0.6 um pitch.
set pitch 0.6
set clearance 0.5
proc channel {name bottom nets} {
    set y $bottom
    set plan {}
    foreach group $nets {
        foreach net $group { lappend plan $net $y }
        set y [expr {$y + $::pitch}]
    }
    set ::tracks($name) $plan
    return [expr {$y - $::pitch}]
}
set top [channel B $clearance {vss foot}]
set nrow_bottom [expr {$top + $clearance}]
set nrow_top [expr {$nrow_bottom + 2 * (3 + 0.715)}]
set y [expr {$nrow_top + $clearance}]
set tracks(L) [list outp $y outn $y firstp $y firstn $y clkbar $y]

# outp and outn lie between two equal clk tracks, with an empty track
# beside each, so that both see the same neighbours. The rows read M through
# views in which clk is the track on their own side.
set top [channel M [expr {$y + $pitch}] {{inp inn} {firstp firstn} clklower {} outp {} outn {} clkupper}]
foreach view {nmos pmos} own {clklower clkupper} {
    set tracks($view) [dict remove $tracks(M) clklower clkupper]
    dict set tracks($view) clk [dict get $tracks(M) $own]
}
set y [expr {$top + $pitch}]
set tracks(U) [list outp $y outn $y firstp $y firstn $y clkbar $y]
set prow_bottom [expr {$y + $clearance}]
set prow_top [expr {$prow_bottom + 2 * (3 + 0.74)}]
set top [channel T [expr {$prow_top + $clearance}] {head vdd}]

proc track_y {channel net} { return [dict get $::tracks($channel) $net] }
proc reach {channel net x} { lappend ::reach($channel:$net) $x }

# One device. edge is its ring's outer edge on the side named by align
# (sd: sources and drains, gate: the gate contact); gateside up puts the
# gate contact on top. left and right are the nets of the two diffusion
# contacts; the one named by stub leaves on met2 past the gate end, to its
# landing row, and the others run to the rails' channel. The body tie goes
# on side -1 (left) or 1 (right).
proc device {name type w l gateside align x edge gate left right body sdchannel gatechannel {stub ""} {stubchannel ""}} {
    set s [expr {$gateside eq "up" ? 1 : -1}]
    if {$type eq "n"} {
        set outer 0.715; set diffshift 0.155; set gateshift 0.12; set bodynet vss
    } else {
        set outer 0.74; set diffshift 0.18; set gateshift 0.14; set bodynet vdd
    }
    set half [expr {$w / 2.0 + $outer}]
    set yc [expr {$align eq "sd" ? $edge + $s * $half : $edge - $s * $half}]
    place [device_cell $type $w $l $gateside] $name $x $yc

    set yg [expr {$yc + $s * ($w / 2.0 + $gateshift)}]
    set yt [track_y $gatechannel $gate]
    rect metal1 [expr {$x - 0.145}] [expr {$yg - $s * 0.1}] [expr {$x + 0.145}] $yt
    via1 $x $yt
    reach $gatechannel $gate $x

    # The stub's via keeps 0.17 um of met1 space from the gate contact, and
    # the stub itself stays off the gate's met1.
    set ystrip [expr {$yc - $s * ($w / 2.0 + $diffshift - 0.1)}]
    set ystub [expr {$yc + $s * ($w / 2.0 - 0.33)}]
    set dx [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$x + $side * $dx}]
        if {($side < 0 && $stub eq "left") || ($side > 0 && $stub eq "right")} {
            set yt [track_y $stubchannel $net]
            via1 $xs $ystub
            set xm [expr {$xs + $side * 0.06}]
            rect metal2 [expr {$xm - 0.1}] $ystub [expr {$xm + 0.1}] $yt
            reach $stubchannel $net $xs
        } else {
            set yt [track_y $sdchannel $net]
            rect metal1 [expr {$xs - 0.115}] $ystrip [expr {$xs + 0.115}] $yt
            via1 $xs $yt
            reach $sdchannel $net $xs
        }
    }

    set xb [expr {$x + $body * ($l / 2.0 + 0.715)}]
    set yt [track_y $sdchannel $bodynet]
    viali_at $xb $yc
    rect metal1 [expr {$xb - 0.115}] [expr {$yc + $s * 0.145}] [expr {$xb + 0.115}] $yt
    via1 $xb $yt
    reach $sdchannel $bodynet $xb
}

# A device and its mirror image about the axis. stub is outer, inner or "".
proc pair {names type w l gateside align x edge gates outer inner sdchannel gatechannel {stub ""} {stubchannel ""}} {
    lassign $names leftname rightname
    lassign $gates leftgate rightgate
    lassign $outer leftouter rightouter
    lassign $inner leftinner rightinner
    set leftstub [dict get {outer left inner right "" ""} $stub]
    set rightstub [dict get {outer right inner left "" ""} $stub]
    device $leftname $type $w $l $gateside $align [expr {-$x}] $edge $leftgate $leftouter $leftinner -1 $sdchannel $gatechannel $leftstub $stubchannel
    device $rightname $type $w $l $gateside $align $x $edge $rightgate $rightinner $rightouter 1 $sdchannel $gatechannel $rightstub $stubchannel
}

load latch
box 0 0 0 0

# Columns: rings 0.45 um apart, from the axis out. The keep NMOS sit under
# the cross-coupled PMOS, which keeps the output tracks short.
set gap 0.45
set input_x [expr {0.875 + $gap + 0.9}]
set keep_x [expr {$input_x + 0.9 + $gap + 0.875}]
set release_x [expr {$keep_x + 0.875 + $gap + 0.95}]
set precharge_x [expr {0.875 + $gap + 0.875}]
set cross_x [expr {$precharge_x + 0.875 + $gap + 0.9}]
set side_x 1.25

# NMOS row, gates up, hanging from L
pair {inputp inputn} n 6 0.2 up gate $input_x $nrow_top {inp inn} {firstp firstn} {foot foot} B nmos outer L
pair {keepp keepn} n 2 0.15 up gate $keep_x $nrow_top {outn outp} {outp outn} {vss vss} B nmos outer L
pair {releasep releasen} n 2 0.3 up gate $release_x $nrow_top {firstp firstn} {vss vss} {outp outn} B nmos inner L

# PMOS row, gates down, standing on U
pair {prechargep prechargen} p 0.5 0.15 down gate $precharge_x $prow_bottom {clk clk} {firstp firstn} {vdd vdd} T pmos outer U
pair {crossp crossn} p 6 0.2 down gate $cross_x $prow_bottom {outn outp} {outp outn} {head head} T pmos outer U

# Axis of the NMOS row: the clock NMOS under L, the foot below it, their
# rings merged and their gates joined. clk comes down at both sides, and the
# clock NMOS source reaches vss down the left side of the rings.
set clockn_y [expr {$nrow_top - 1.215}]
set foot_y [expr {$clockn_y - 2.26}]
place [device_cell n 1 0.15 down] clockn 0 $clockn_y
place [device_cell n 1 0.15 up] foot 0 $foot_y
set join_y [expr {$foot_y + 1.13}]
wire1 0 [expr {$foot_y + 0.52}] 0 [expr {$clockn_y - 0.52}] 0.29
via1 0 $join_y
rect metal2 [expr {-$side_x - 0.16}] [expr {$join_y - 0.16}] [expr {$side_x + 0.16}] [expr {$join_y + 0.16}]
foreach side {-1 1} {
    set x [expr {$side * $side_x}]
    via1 $x $join_y
    wire1 $x $join_y $x [track_y nmos clk] 0.29
    via1 $x [track_y nmos clk]
    reach nmos clk $x
}
wire1 0.22 [expr {$clockn_y + 0.555}] 0.22 [track_y L clkbar]
via1 0.22 [track_y L clkbar]
reach L clkbar 0.22
set ring_y [expr {$clockn_y + 1.13}]
wire1 -0.22 [expr {$clockn_y + 0.555}] -0.22 [expr {$ring_y + 0.145}]
viali_at -0.22 $ring_y
wire1 -0.905 $ring_y -0.105 $ring_y
viali_at -0.79 $foot_y
wire1 -0.79 [expr {$ring_y + 0.115}] -0.79 [track_y B vss]
via1 -0.79 [track_y B vss]
reach B vss -0.79
foreach net {vss foot} x {-0.22 0.22} {
    wire1 $x [expr {$foot_y - 0.555}] $x [track_y B $net]
    via1 $x [track_y B $net]
    reach B $net $x
}

# Axis of the PMOS row: the head under T, the clock PMOS below it, their
# rings merged. The clock PMOS drain runs straight up into the head's gate,
# and clkbar goes down to U at both sides.
set head_w 4
set head_y [expr {$prow_top - $head_w / 2.0 - 0.74}]
set clockp_y [expr {$head_y - $head_w / 2.0 - 1.52}]
place [device_cell p $head_w 0.15 down] head 0 $head_y
place [device_cell p 0.42 0.15 down] clockp 0 $clockp_y
set gate_y [expr {$head_y - $head_w / 2.0 - 0.14}]
rect metal1 0.105 [expr {$clockp_y + 0.29}] 0.335 $gate_y
via1 0 $gate_y
rect metal2 [expr {-$side_x - 0.16}] [expr {$gate_y - 0.16}] [expr {$side_x + 0.16}] [expr {$gate_y + 0.16}]
foreach side {-1 1} {
    set x [expr {$side * $side_x}]
    via1 $x $gate_y
    wire1 $x $gate_y $x [track_y U clkbar] 0.29
    via1 $x [track_y U clkbar]
    reach U clkbar $x
}
wire1 0 [expr {$clockp_y - 0.25}] 0 [track_y pmos clk] 0.29
via1 0 [track_y pmos clk]
reach pmos clk 0
set ring_y [expr {$clockp_y + 0.865}]
wire1 -0.22 [expr {$clockp_y + 0.29}] -0.22 [expr {$ring_y + 0.145}]
viali_at -0.22 $ring_y
wire1 -0.905 $ring_y -0.105 $ring_y
viali_at -0.79 $head_y
wire1 -0.79 [expr {$ring_y - 0.115}] -0.79 [track_y T vdd]
via1 -0.79 [track_y T vdd]
reach T vdd -0.79
foreach net {vdd head} x {-0.22 0.22} {
    wire1 $x [expr {$head_y + $head_w / 2.0 + 0.08}] $x [track_y T $net]
    via1 $x [track_y T $net]
    reach T $net $x
}

# Straps (met3). Each p strap sits in a ring gap left of the axis and its n
# twin at the mirror place; clkbar runs on the axis between two clk straps.
set first_x [expr {$input_x + 0.9 + $gap / 2.0}]
set out_x [expr {$keep_x + 0.875 + $gap / 2.0}]
proc strap {net x landings} {
    set ys {}
    foreach landing $landings {
        set y [track_y $landing $net]
        via2 $x $y
        reach $landing $net $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}
foreach side {-1 1} p {p n} {
    strap first$p [expr {$side * $first_x}] {L nmos U}
    strap out$p [expr {$side * $out_x}] {L nmos U}
    strap clk [expr {$side * 1.7}] {nmos pmos}
}
strap clkbar 0 {L U}

# Lower clk track as wide as the upper one
reach nmos clk [expr {-$precharge_x}]
reach nmos clk $precharge_x

# Block edges, for the inputs and the rails
set edge_x [expr {$release_x + 0.95 + 0.3}]
reach nmos inp [expr {-$edge_x}]
reach nmos inn $edge_x
foreach channel {B T} net {vss vdd} {
    reach $channel $net [expr {-$edge_x}]
    reach $channel $net $edge_x
}

# Tracks (met2)
foreach key [lsort [array names reach]] {
    lassign [split $key :] channel net
    set y [track_y $channel $net]
    set xs $reach($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

# One n-well over the PMOS row and T
rect nwell [expr {-$cross_x - 1.3}] [expr {$prow_bottom - 0.3}] [expr {$cross_x + 1.3}] [expr {[track_y T vdd] + 0.6}]

# Ports, in the order of the schematic
set ymid [expr {([track_y nmos outp] + [track_y nmos outn]) / 2.0}]
pin inp metal2 [expr {-$edge_x + 0.1}] [track_y nmos inp] 1
pin inn metal2 [expr {$edge_x - 0.1}] [track_y nmos inn] 2
pin clk metal2 -1.7 [track_y nmos clk] 3
pin outp metal3 [expr {-$out_x}] $ymid 4
pin outn metal3 $out_x $ymid 5
pin vdd metal2 [expr {-$edge_x + 0.1}] [track_y T vdd] 6
pin vss metal2 [expr {-$edge_x + 0.1}] [track_y B vss] 7

# First-stage nodes, labelled for the latch-noise deck's probes
foreach side {-1 1} p {p n} {
    set x [expr {$side * $first_x}]
    set y [track_y nmos first$p]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label first$p c metal3
}

# Output: the .mag tree here, and a GDS beside it
select top cell
writeall force
gds write ../latch.gds
quit -noprompt
