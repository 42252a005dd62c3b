# Differential C-2C ladder with its drivers and node reset, drawn in Magic from the kit's generators

set outdir build/layout/mag
file mkdir $outdir
cd $outdir
file delete ladder.mag ../ladder.gds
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

# Series units a side per section, and termination units a side. Every
# section is a cluster of four columns, N P P N, so that P and N share a
# centroid. Its top row holds the two shunts a side, the rows below the series
# units (section 9: the terminations), two a row on each side. Same-node met3
# plates are merged, so no track runs through a cluster.
# 6 series units in every section hold the radix near 1.86 against about
# 0.45 unit of wiring a node; 4 terminations keep bit 9 under 0.9 LSB.
set series {1 6 2 6 3 6 4 6 5 6 6 6 7 6 8 6}
set terminations 4
# Pitches: the kit wants 1.2 um between MIM bottom plates (capm.2b)
set columns_x {0.0 10.0 20.0 30.0}
set sides {n p p n}
set unitpitch 8.6

# Generated devices
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.93 l 6.93]
set trim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
foreach w {0.42 1 4} {
    set nfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 topc 1 botc 0 guard 1]
}
foreach w {0.42 1 2 4} {
    set pfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 topc 1 botc 0 guard 1]
}

load ladder
box 0 0 0 0

# Unit cell, offsets from its centre: met3 plate half sizes, the top plate
# strap (met4) column and the met3 tab column
set half 4.395
set halfy 3.665
set strap -1.0
set tab 2.5

# Vertical plan, from the top dummy row (centre 0) down. Above cluster k a
# channel holds, from the top, node N, plate N, plate P and node P (all
# met2); channel 1 also holds the section-1 shunt trims. Landings and
# trims keep 1.2 um from any MIM plate of another net (capm.2b, capm.2b_a).
set trimy [expr {-$halfy - 1.3 - 1.2}]
set edge [expr {$trimy - 1.8}]
set offsets {noden 1.0 platen 2.2 platep 3.4 nodep 4.6}
for {set k 1} {$k <= 9} {incr k} {
    set channel($k) $edge
    set ctop [expr {$edge - 6.2}]
    set count($k) [expr {$k == 9 ? $terminations : [dict get $series $k]}]
    set nrows [expr {1 + ($count($k) + 1) / 2}]
    set rows($k) {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend rows($k) [expr {$ctop - $halfy - $r * $unitpitch}]
    }
    set edge [expr {[lindex $rows($k) end] - $halfy}]
}
set vcmy [expr {$edge - 1.0}]
set bottomy [expr {$edge - 2.6 - $halfy}]

proc track_y {net} {
    if {$net eq "vcm"} { return $::vcmy }
    if {[regexp {^(node|plate)([pn])([0-9]+)$} $net -> kind side k]} {
        return [expr {$::channel($k) - [dict get $::offsets $kind$side]}]
    }
    if {[regexp {^top([pn])$} $net -> side]} {
        return [expr {$::channel(1) - [dict get $::offsets node$side]}]
    }
    error "no track for $net"
}
proc node_net {side k} {
    if {$k == 1} { return top$side }
    return node$side$k
}
# Driver slice k sits below channel k, clear of its tracks
proc slice_y {k} { return [expr {$::channel($k) - 12.9}] }

# Landings on a met2 track: from a met3 tab, or from a met4 strap
proc land3 {x y} { via2 $x $y }
proc land4 {x y} { via3 $x $y; via2 $x $y }

# Track reach, for the channel tracks drawn later
proc reach {net x} {
    lappend ::reach_x($net) $x
}

# Capacitor clusters
for {set k 1} {$k <= 9} {incr k} {
    set ylist $rows($k)
    set ytop [lindex $ylist 0]
    set ybottom [lindex $ylist end]
    foreach c {0 1 2 3} x $columns_x side $sides {
        # An odd count leaves the last slot of columns 2 and 3 empty
        set ylast $ybottom
        if {$count($k) % 2 && $c >= 2} { set ylast [lindex $ylist end-1] }
        set r 0
        foreach y $ylist {
            if {$y >= $ylast} { place $unit unit_${k}_${c}_$r $x $y }
            incr r
        }
        set upper [node_net $side $k]
        # Top plates: one met4 strap down the column, up to the node track
        set ytrack [track_y $upper]
        rect metal4 [expr {$x + $strap - 0.25}] [expr {$ybottom - 1.0}] [expr {$x + $strap + 0.25}] $ytrack
        land4 [expr {$x + $strap}] $ytrack
        reach $upper [expr {$x + $strap}]
        # Shunt plate: a met3 tab up to the plate track
        set ytrack [track_y plate$side$k]
        rect metal3 [expr {$x + $tab - 0.25}] [expr {$ytop + $halfy - 0.2}] [expr {$x + $tab + 0.25}] $ytrack
        land3 [expr {$x + $tab}] $ytrack
        reach plate$side$k [expr {$x + $tab}]
        # Series (or termination) plates: merged down the column, and a
        # met3 tab from the bottom one to the next node track
        set y1 [lindex $ylist 1]
        rect metal3 [expr {$x - $half}] [expr {$ylast - $halfy}] [expr {$x + $half}] [expr {$y1 + $halfy}]
        if {$k < 9} {
            set lower node$side[expr {$k + 1}]
            set ytrack [track_y $lower]
            rect metal3 [expr {$x + $strap - 0.25}] [expr {$ylast - $halfy + 0.2}] [expr {$x + $strap + 0.25}] $ytrack
            reach $lower [expr {$x + $strap}]
        }
    }
    # The P columns share their shunt plates and their series plates
    set x1 [expr {[lindex $columns_x 1] + $half - 0.2}]
    set x2 [expr {[lindex $columns_x 2] - $half + 0.2}]
    rect metal3 $x1 [expr {$ytop - $halfy}] $x2 [expr {$ytop + $halfy}]
    rect metal3 $x1 [expr {$ybottom - $halfy}] $x2 [expr {[lindex $ylist 1] + $halfy}]
}

# Terminations: all their plates on vcm, one tab down to the vcm track
set x [expr {[lindex $columns_x 1] + $tab}]
rect metal3 [expr {[lindex $columns_x 0] + $half - 0.2}] [expr {[lindex $rows(9) end] - $halfy}] [expr {[lindex $columns_x 3] - $half + 0.2}] [expr {[lindex $rows(9) 1] + $halfy}]
rect metal3 [expr {$x - 0.25}] [expr {[lindex $rows(9) end] - $halfy + 0.2}] [expr {$x + 0.25}] $vcmy
land3 $x $vcmy
reach vcm $x

# Section-1 shunt trims in channel 1, over the gaps right of columns 1 and 2
foreach side {p n} c {1 2} {
    set x [expr {[lindex $columns_x $c] + 5.0}]
    place $trim trim_$side $x $trimy
    set ytrack [track_y top$side]
    rect metal4 [expr {$x - 0.98}] $trimy [expr {$x - 0.48}] $ytrack
    land4 [expr {$x - 0.73}] $ytrack
    reach top$side [expr {$x - 0.73}]
    set ytrack [track_y plate${side}1]
    rect metal3 [expr {$x + 0.75}] [expr {$trimy - 1.0}] [expr {$x + 1.25}] $ytrack
    land3 [expr {$x + 1.0}] $ytrack
    reach plate${side}1 [expr {$x + 1.0}]
}

# Dummy ring: a column each side and a row above and below, both plates on
# vss, the met3 plates joined into one ring
set xleft [expr {[lindex $columns_x 0] - 10.0}]
set xright [expr {[lindex $columns_x 3] + 10.0}]
set dummies {}
foreach y [list 0.0 $bottomy] {
    for {set x $xleft} {$x <= $xright + 0.1} {set x [expr {$x + 10.0}]} { lappend dummies $x $y }
}
for {set k 1} {$k <= 9} {incr k} {
    foreach y $rows($k) { lappend dummies $xleft $y $xright $y }
}
set i 0
foreach {x y} $dummies {
    place $unit dummy_$i $x $y
    rect metal4 [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + 3.95}] [expr {$y + 1.0}]
    incr i
}
foreach y [list 0.0 $bottomy] {
    rect metal3 [expr {$xleft - $half}] [expr {$y - $halfy}] [expr {$xright + $half}] [expr {$y + $halfy}]
}
foreach x [list $xleft $xright] {
    rect metal3 [expr {$x - $half}] [expr {$bottomy - $halfy}] [expr {$x + $half}] $halfy
}

# Supply and reference rails (met3), and the jumper columns of each slice
set rails {vss -16.1 vdd -17.7 vrefn -19.3 vrefp -20.9 vcm -22.5 rstl -24.1 resetbar -25.7}
set columns {bitbar -27.3 platep -28.5 platen -29.7 nodep0 -30.9 nodep1 -32.1 noden0 -33.3 noden1 -34.5}

# Node jumpers of neighbouring slices alternate columns
proc column {net k} {
    if {[string match node? $net]} { set net $net[expr {$k % 2}] }
    return [dict get $::columns $net]
}
foreach {net x} $rails {
    set top 1.0
    set bottom [expr {[slice_y 9] - 8.0}]
    if {$net eq "vcm"} { set bottom [expr {$vcmy - 0.5}] }
    rect metal3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
}
rect metal3 -16.1 -1.0 [expr {$xleft - $half}] 1.0

# Channel tracks (met2), from the slice's column, a rail or the top pin to
# the furthest landing
foreach net [lsort [array names reach_x]] {
    set y [track_y $net]
    set xend [expr {[tcl::mathfunc::max {*}$reach_x($net)] + 0.25}]
    if {[regexp {^(node|plate)([pn])([0-9]+)$} $net -> kind side k]} {
        set x [column $kind$side $k]
        land3 $x $y
    } elseif {$net eq "vcm"} {
        set x [dict get $rails vcm]
        land3 $x $y
    } else {
        set x -15.0
    }
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] $xend [expr {$y + 0.25}]
}

# Driver slices, one beside each cluster: the bit inverter, the P and N
# drivers (each 12 um PMOS as three 4 um devices) and the node reset gates.
# Slice 1 holds the reset complement inverter instead of reset gates.
set toptracks {resetbar 5.3 rstl 5.9 bitbar 6.5 b 7.1}
set sdtracks {nodep -1.1 platep -1.7 vrefp -2.3 vdd -2.9 vss -3.5 vcm -4.1 vrefn -4.7 bitbar -5.3 platen -5.9 noden -6.5}

# Device lists run from the inverter outwards; slices are placed from the
# columns outwards, so they are read back to front
proc lreverse_devices {list} {
    set out {}
    foreach {name w gate source drain} $list { set out [linsert $out 0 $name $w $gate $source $drain] }
    return $out
}

# One device: gate up to its track, source, drain and body down to theirs
proc device {type w name x ytop gate source drain yk} {
    if {$type eq "n"} {
        set h [expr {$w / 2.0 + 0.715}]
        set cell $::nfet($w)
        set body vss
    } else {
        set h [expr {$w / 2.0 + 0.74}]
        set cell $::pfet($w)
        set body vdd
    }
    set c [expr {$ytop - $h}]
    place $cell $name $x $c
    foreach key [list top:$gate sd:$source sd:$drain sd:$body] { lappend ::reach($key) $x }

    set yg [expr {$yk + [dict get $::toptracks $gate]}]
    rect metal1 [expr {$x - 0.145}] [expr {$ytop - 0.7}] [expr {$x + 0.145}] $yg
    via1 $x $yg

    set ystrip [expr {$c - $h + 0.6}]
    foreach {net dx} [list $source -0.22 $drain 0.22] {
        set yt [expr {$yk + [dict get $::sdtracks $net]}]
        rect metal1 [expr {$x + $dx - 0.115}] $yt [expr {$x + $dx + 0.115}] $ystrip
        via1 [expr {$x + $dx}] $yt
    }

    set yt [expr {$yk + [dict get $::sdtracks $body]}]
    rect viali [expr {$x - 0.875}] [expr {$c - 0.085}] [expr {$x - 0.705}] [expr {$c + 0.085}]
    rect metal1 [expr {$x - 0.905}] $yt [expr {$x - 0.675}] [expr {$c + 0.145}]
    via1 [expr {$x - 0.79}] $yt
}

for {set k 1} {$k <= 9} {incr k} {
    set yk [slice_y $k]
    set ytop [expr {$yk + 4.8}]
    if {$k == 1} {
        set nlist {invn 1 b vss bitbar  drivepn 4 b vrefn platep  drivenn 4 bitbar vrefn platen  resetinvn 0.42 rstl vss nodep}
        set plist {invp 2 b vdd bitbar  drivepp1 4 b vrefp platep  drivepp2 4 b vrefp platep  drivepp3 4 b vrefp platep
                   drivenp1 4 bitbar vrefp platen  drivenp2 4 bitbar vrefp platen  drivenp3 4 bitbar vrefp platen  resetinvp 1 rstl vdd nodep}
    } else {
        set nlist {invn 1 b vss bitbar  drivepn 4 b vrefn platep  drivenn 4 bitbar vrefn platen  resetpn 0.42 rstl vcm nodep  resetnn 0.42 rstl vcm noden}
        set plist {invp 2 b vdd bitbar  drivepp1 4 b vrefp platep  drivepp2 4 b vrefp platep  drivepp3 4 b vrefp platep
                   drivenp1 4 bitbar vrefp platen  drivenp2 4 bitbar vrefp platen  drivenp3 4 bitbar vrefp platen
                   resetpp 0.42 resetbar vcm nodep  resetnp 0.42 resetbar vcm noden}
    }

    # NMOS next to the columns, PMOS further out in one well. The reset
    # gates come first, which keeps the node tracks short.
    array unset ::reach
    set x -37.9
    foreach {name w gate source drain} [lreverse_devices $nlist] {
        device n $w ${name}_$k $x $ytop $gate $source $drain $yk
        set x [expr {$x - 2.4}]
    }
    set x [expr {$x - 3.0}]
    set xright $x
    foreach {name w gate source drain} [lreverse_devices $plist] {
        device p $w ${name}_$k $x $ytop $gate $source $drain $yk
        set xleft $x
        set x [expr {$x - 2.4}]
    }
    rect nwell [expr {$xleft - 1.055}] [expr {$ytop - 5.66}] [expr {$xright + 1.055}] [expr {$ytop + 0.18}]

    # Slice tracks (met2), from the furthest device to the rail or jumper column
    foreach entry [lsort [array names ::reach]] {
        lassign [split $entry :] group net
        set trackleft [expr {[tcl::mathfunc::min {*}$::reach($entry)] - 1.1}]
        set y [expr {$yk + [dict get [expr {$group eq "top" ? $toptracks : $sdtracks}] $net]}]
        if {$k == 1 && $net eq "nodep"} {
            set x [dict get $rails resetbar]
            via2 $x $y
        } elseif {[dict exists $rails $net]} {
            set x [dict get $rails $net]
            via2 $x $y
        } elseif {[regexp {^(bitbar|plate|node)} $net]} {
            set x [column $net $k]
            via2 $x $y
        } else {
            set x -37.5
            set bitleft $trackleft
        }
        rect metal2 $trackleft [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    }

    # Jumpers: the inverter output up to the gates, plates and nodes to the channels
    set x [column bitbar $k]
    rect metal3 [expr {$x - 0.25}] [expr {$yk - 6.5}] [expr {$x + 0.25}] [expr {$yk + 6.5}]
    foreach side {p n} {
        set x [column plate$side $k]
        rect metal3 [expr {$x - 0.25}] [track_y plate$side$k] [expr {$x + 0.25}] [expr {$yk + [dict get $sdtracks plate$side]}]
        if {$k > 1} {
            set x [column node$side $k]
            rect metal3 [expr {$x - 0.25}] [expr {$yk + [dict get $sdtracks node$side]}] [expr {$x + 0.25}] [track_y node$side$k]
        }
    }

    # Bit input
    pin b$k metal2 [expr {$bitleft + 0.3}] [expr {$yk + 7.1}] [expr {2 + $k}]
}

# Ports, in the order of the schematic, and the internal nodes
set y1 [slice_y 1]
pin topp metal2 -14.6 [track_y topp] 1
pin topn metal2 -14.6 [track_y topn] 2
pin rstl metal3 [dict get $rails rstl] [expr {$y1 + 7.3}] 12
pin vrefp metal3 [dict get $rails vrefp] [expr {$y1 + 7.3}] 13
pin vrefn metal3 [dict get $rails vrefn] [expr {$y1 + 7.3}] 14
pin vcm metal3 [dict get $rails vcm] [expr {$y1 + 7.3}] 15
pin vdd metal3 [dict get $rails vdd] [expr {$y1 + 7.3}] 16
pin vss metal3 [dict get $rails vss] 0.0 17
for {set k 2} {$k <= 9} {incr k} {
    foreach side {p n} {
        pin node$side$k metal2 -14.6 [track_y node$side$k] 0
    }
}

# Output: the .mag tree here, and a GDS beside it for the picture
select top cell
writeall force
gds write ../ladder.gds
quit -noprompt
