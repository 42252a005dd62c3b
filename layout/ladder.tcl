# Differential C-2C ladder with its drivers and node reset, drawn in Magic from the kit's generators

set outdir build/layout/mag
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag] ../ladder.gds
drc off
snap internal

# Unit map, one line per section from the top plates down, 17 slots a line.
# Slot 8 is a dummy column, and the P and N units of each kind in a line
# share a centroid. h: shunt, s: series, t: termination, --: dummy,
# xx: the section-1 shunt trims.
set unitmap {
    1 {sN sP hN hP sN hP hN sP xx sP sN sP sN sP sN sP sN}
    2 {sN sP hN hP sN hP hN sP -- sP sN sP sN sP sN sP sN}
    3 {sN sP hN hP sN hP hN sP -- sP sN sP sN sP sN sP sN}
    4 {sN sP hN hP sN hP hN sP -- sP sN sP sN sP sN sP sN}
    5 {sN sP hN hP sN hP hN sP -- sP sN sP sN sP sN sP sN}
    6 {sN sP hN hP sN hP hN sP -- sP sN sP sN sP sN sP sN}
    7 {-- -- sP sN sP hN hP sN -- sN hP hN sP sN sP -- --}
    8 {-- -- sP sN sP hN hP sN -- sN hP hN sP sN sP -- --}
    9 {-- -- -- -- tP tN hP hN -- hN hP tN tP -- -- -- --}
}
set nslots 17
set middle 8

# Pitches
set slotpitch 10.0
set rowpitch 15.0
proc xslot {s} { return [expr {$s * $::slotpitch}] }
# The top dummy row stands 3 um further off, clear of the topp track
proc yrow {k} {
    if {$k == 0} { return 3.0 }
    return [expr {-$k * $::rowpitch}]
}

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

# Channel tracks between the rows. Above row k, from the bottom: node k N,
# plate k N, plate k P, node k P; row 1 takes the top plates. Each node runs
# beside its own section's plate, so their coupling adds to the shunt and
# moves with the DAC instead of loading it. Inside the array the N tracks are
# met2 and the P tracks met4, because P to N coupling counts twice for the
# differential signal and tracks on one layer couple across the channel.
proc track_y {net} {
    if {[regexp {^node([pn])([0-9]+)$} $net -> side k]} {
        return [expr {[yrow $k] + ($side eq "n" ? 6.0 : 9.9)}]
    }
    if {[regexp {^top([pn])$} $net -> side]} {
        return [expr {[yrow 1] + ($side eq "n" ? 6.0 : 9.9)}]
    }
    if {[regexp {^plate([pn])([0-9]+)$} $net -> side k]} {
        return [expr {[yrow $k] + ($side eq "n" ? 6.8 : 9.1)}]
    }
    if {$net eq "vcm"} { return [expr {[yrow 10] + 6.0}] }
    error "no track for $net"
}
proc on_met2 {net} { return [regexp {^(noden|platen|topn)} $net] }
proc landing {net x y} {
    if {[on_met2 $net]} { via2 $x $y } else { via3 $x $y }
}
proc node_net {side k} {
    if {$k == 1} { return top$side }
    return node$side$k
}

# Capacitor array
set tracknets {}
foreach {k row} $unitmap {
    for {set s 0} {$s < $nslots} {incr s} {
        set x [xslot $s]
        set y [yrow $k]
        set token [lindex $row $s]
        if {$token eq "xx"} { continue }
        place $unit unit_${k}_$s $x $y
        if {$token eq "--"} { continue }
        set kind [string index $token 0]
        set side [string tolower [string index $token 1]]
        set upper [node_net $side $k]
        switch $kind {
            h { set lower plate$side$k }
            s { set lower node$side[expr {$k + 1}] }
            t { set lower vcm }
        }
        lappend tracknets $upper $lower

        # c0 (capm, met4) up to its node through met3
        set ytrack [track_y $upper]
        rect metal4 [expr {$x - 1.75}] [expr {$y + 3.0}] [expr {$x - 1.25}] [expr {$y + 5.35}]
        via3 [expr {$x - 1.5}] [expr {$y + 5.1}]
        rect metal3 [expr {$x - 1.75}] [expr {$y + 5.1}] [expr {$x - 1.25}] $ytrack
        landing $upper [expr {$x - 1.5}] $ytrack

        # c1 (met3 plate): a shunt up to its plate, the others down to the
        # node below or vcm
        set ytrack [track_y $lower]
        if {$kind eq "h"} {
            rect metal3 [expr {$x - 3.75}] [expr {$y + 3.665}] [expr {$x - 3.25}] $ytrack
            landing $lower [expr {$x - 3.5}] $ytrack
        } else {
            rect metal3 [expr {$x + 3.0}] [expr {$y - 3.665}] [expr {$x + 3.5}] $ytrack
            landing $lower [expr {$x + 3.25}] $ytrack
        }
    }
}

# Section-1 shunt trims in the middle slot of row 1, P above N, the N one
# mirrored so that its top plate leaves on the right and its met3 plate on the left
set x [xslot $middle]
set y [yrow 1]
place $trim trim_p $x [expr {$y + 2.0}]
place $trim trim_n $x [expr {$y - 2.0}] h

# P trim to topp and plate 1
rect metal4 [expr {$x - 1.0}] [expr {$y + 1.5}] [expr {$x - 0.5}] [expr {$y + 4.85}]
via3 [expr {$x - 0.75}] [expr {$y + 4.6}]
rect metal3 [expr {$x - 1.0}] [expr {$y + 4.6}] [expr {$x - 0.5}] [track_y topp]
landing topp [expr {$x - 0.75}] [track_y topp]
rect metal3 [expr {$x + 1.0}] [expr {$y + 3.0}] [expr {$x + 1.5}] [track_y platep1]
landing platep1 [expr {$x + 1.25}] [track_y platep1]

# N trim, round the P trim on both sides
rect metal4 [expr {$x + 1.0}] [expr {$y - 2.25}] [expr {$x + 3.75}] [expr {$y - 1.75}]
via3 [expr {$x + 3.5}] [expr {$y - 2.0}]
rect metal3 [expr {$x + 3.25}] [expr {$y - 2.0}] [expr {$x + 3.75}] [track_y topn]
landing topn [expr {$x + 3.5}] [track_y topn]
rect metal3 [expr {$x - 3.8}] [expr {$y - 2.25}] [expr {$x - 1.8}] [expr {$y - 1.75}]
rect metal3 [expr {$x - 3.8}] [expr {$y - 2.25}] [expr {$x - 3.3}] [track_y platen1]
landing platen1 [expr {$x - 3.55}] [track_y platen1]

# Dummy ring, and the dummy column through the middle
for {set k 0} {$k <= 10} {incr k} {
    foreach s [list -1 $nslots] { place $unit unit_${k}_$s [xslot $s] [yrow $k] }
    if {$k == 0 || $k == 10} {
        for {set s 0} {$s < $nslots} {incr s} { place $unit unit_${k}_$s [xslot $s] [yrow $k] }
    }
}

# Dummies: both plates on vss. Their met3 plates join their dummy
# neighbours, and the ring and the middle column are strapped in met3.
proc is_dummy {k s} {
    if {$k == 0 || $k == 10 || $s < 0 || $s >= $::nslots} { return 1 }
    return [expr {[lindex [dict get $::unitmap $k] $s] eq "--"}]
}
for {set k 0} {$k <= 10} {incr k} {
    for {set s -1} {$s <= $nslots} {incr s} {
        if {![is_dummy $k $s]} { continue }
        set x [xslot $s]
        set y [yrow $k]
        rect metal4 [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + 3.95}] [expr {$y + 1.0}]
        if {$s < $nslots && [is_dummy $k [expr {$s + 1}]]} {
            rect metal3 [expr {$x + 4.0}] [expr {$y - 3.665}] [expr {[xslot [expr {$s + 1}]] - 4.0}] [expr {$y + 3.665}]
        }
    }
}
foreach s [list -1 $nslots] {
    rect metal3 [expr {[xslot $s] - 4.395}] [expr {[yrow 10] - 3.665}] [expr {[xslot $s] + 4.395}] [expr {[yrow 0] + 3.665}]
}
rect metal3 [expr {[xslot $middle] - 4.395}] [expr {[yrow 10] - 3.665}] [expr {[xslot $middle] + 4.395}] [expr {[yrow 2] + 3.665}]

# Supply and reference rails (met3), and the jumper columns of each slice
set rails {vss -16.1 vdd -17.7 vrefn -19.3 vrefp -20.9 vcm -22.5 rstl -24.1 resetbar -25.7}
set columns {bitbar -27.3 platep -28.5 platen -29.7 nodep0 -30.9 nodep1 -32.1 noden0 -33.3 noden1 -34.5}

# Node jumpers of neighbouring slices overlap in height, so they alternate columns
proc column {net k} {
    if {[string match node? $net]} { set net $net[expr {$k % 2}] }
    return [dict get $::columns $net]
}
foreach {net x} $rails {
    set top [expr {[yrow 1] + 7.5}]
    set bottom [expr {[yrow 9] - 7.5}]
    if {$net eq "vss"} { set top 4.0 }
    if {$net eq "vcm"} { set bottom [expr {[track_y vcm] - 0.5}] }
    rect metal3 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $top
}
rect metal3 -16.1 2.0 [expr {[xslot -1] - 4.0}] 4.0

# Channel tracks, from the slice's column (or rail) to the last unit
set rightend [expr {[xslot [expr {$nslots - 1}]] + 4.0}]
foreach net [lsort -unique $tracknets] {
    set y [track_y $net]
    if {[regexp {^(node|plate)([pn])([0-9]+)$} $net -> kind side k]} {
        set x [column $kind$side $k]
        via3 $x $y
    } elseif {$net eq "vcm"} {
        set x [dict get $rails vcm]
        via3 $x $y
    } else {
        set x -8.0
    }
    if {![on_met2 $net]} {
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] $rightend [expr {$y + 0.25}]
    } elseif {$x < -8.0} {
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] -4.0 [expr {$y + 0.25}]
        via3 -4.25 $y
        via2 -4.25 $y
        rect metal2 -4.5 [expr {$y - 0.25}] $rightend [expr {$y + 0.25}]
    } else {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] $rightend [expr {$y + 0.25}]
    }
}

# Driver slices, one beside each row: the bit inverter, the P and N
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
    set yk [yrow $k]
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
pin topp metal4 -7.5 [track_y topp] 1
pin topn metal2 -7.5 [track_y topn] 2
pin rstl metal3 [dict get $rails rstl] [expr {[yrow 1] + 7.3}] 12
pin vrefp metal3 [dict get $rails vrefp] [expr {[yrow 1] + 7.3}] 13
pin vrefn metal3 [dict get $rails vrefn] [expr {[yrow 1] + 7.3}] 14
pin vcm metal3 [dict get $rails vcm] [expr {[yrow 1] + 7.3}] 15
pin vdd metal3 [dict get $rails vdd] [expr {[yrow 1] + 7.3}] 16
pin vss metal3 [dict get $rails vss] 3.5 17
for {set k 2} {$k <= 9} {incr k} {
    foreach side {p n} {
        pin node$side$k metal4 -12.0 [track_y node$side$k] 0
    }
}

# Output: the .mag tree here, and a GDS beside it for the picture
select top cell
writeall force
gds write ../ladder.gds
quit -noprompt
