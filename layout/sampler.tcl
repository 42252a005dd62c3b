# Bootstrapped NMOS sampling switch, drawn in Magic from the kit's generators

set outdir build/layout/mag
file mkdir $outdir
cd $outdir
file delete sampler.mag ../sampler.gds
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

# Generated devices
foreach w {0.5 1 1.5 2 4 6} {
    set nfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 topc 1 botc 0 guard 1]
}
foreach w {1 3 4} {
    set pfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 topc 1 botc 0 guard 1]
}
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]

load sampler
box 0 0 0 0

# One row of devices with their tops at y = 0. Gates go up to the gate
# tracks, sources, drains and bodies down to the terminal tracks (met2).
# Nets on both sides are joined by met3 jumpers in the gaps between groups.
set gatetracks {gate 0.6 enable 1.2 track 1.8 reset 2.4 hold 3.0 vdd 3.6 sample 4.2}
set terminaltracks {gate -8.0 enable -8.6 in -9.2 track -9.8 hold -10.4 reset -11.0 vdd -11.6 vss -12.2 boost -12.8 base -13.4}

# Device row, left to right: the clock inverters' PMOS in the vdd well and
# their NMOS, then the PMOS on boost in their own well between the NMOS that
# share gate, enable and base with them. The switch is at the right end, so
# that out is only its own drain contact.
set groups {
    p vdd {
        holdp    3 sample hold   vdd
        trackp   4 hold   track  vdd
        resetp   1 track  reset  vdd
    }
    n vss {
        holdn    1.5 sample hold   vss
        trackn   4   hold   track  vss
        resetn   0.5 track  reset  vss
        base     1   reset  base   vss
    }
    p boost {
        charge   1 gate   vdd    boost
        disable  1 gate   enable boost
        connect  1 enable gate   boost
    }
    n vss {
        start    1   track  enable base
        enable   0.5 gate   enable base
        guard    4   vdd    track  gate
        keep     2   gate   in     base
        switch   6   gate   in     out
    }
}

proc reach {group net x} {
    lappend ::reach($group:$net) $x
}

# One device: gate up to its track, source, drain and body down to theirs
proc device {type w name x gate source drain body} {
    if {$type eq "n"} {
        set h [expr {$w / 2.0 + 0.715}]
        set cell $::nfet($w)
    } else {
        set h [expr {$w / 2.0 + 0.74}]
        set cell $::pfet($w)
    }
    set c [expr {-$h}]
    place $cell $name $x $c

    set yg [dict get $::gatetracks $gate]
    rect metal1 [expr {$x - 0.145}] -0.7 [expr {$x + 0.145}] $yg
    via1 $x $yg
    reach gate $gate $x

    set ystrip [expr {$c - $h + 0.6}]
    foreach {net dx} [list $source -0.22 $drain 0.22] {
        if {$net eq "out"} continue
        set yt [dict get $::terminaltracks $net]
        rect metal1 [expr {$x + $dx - 0.115}] $yt [expr {$x + $dx + 0.115}] $ystrip
        via1 [expr {$x + $dx}] $yt
        reach terminal $net [expr {$x + $dx}]
    }

    set yt [dict get $::terminaltracks $body]
    rect viali [expr {$x - 0.875}] [expr {$c - 0.085}] [expr {$x - 0.705}] [expr {$c + 0.085}]
    rect metal1 [expr {$x - 0.905}] $yt [expr {$x - 0.675}] [expr {$c + 0.145}]
    via1 [expr {$x - 0.79}] $yt
    reach terminal $body [expr {$x - 0.79}]
    return $c
}

# Hand-drawn wells over each PMOS group. The boost well reaches vin + vdd,
# and a group of NMOS keeps it over 10 um from the vdd well.
proc well {x1 x2 hmax} {
    rect nwell [expr {$x1 - 1.055}] [expr {-2.0 * $hmax - 0.18}] [expr {$x2 + 1.055}] 0.18
}

# Groups 5.4 um apart between centres, a jumper column in each gap
set x 7.0
set gaps {}
set previous ""
foreach {type body list} $groups {
    if {$previous ne ""} {
        lappend gaps [expr {$x + 0.3}]
        set x [expr {$x + 3.0}]
    }
    set first $x
    set hmax 0.0
    foreach {name w gate source drain} $list {
        set c [device $type $w $name $x $gate $source $drain $body]
        set hmax [expr {max($hmax, -$c)}]
        set last $x
        set x [expr {$x + 2.4}]
    }
    if {$type eq "p"} { well $first $last $hmax }
    set previous $type
}
set switchx $last
set switchc $c

# Boost capacitor below the tracks, over bare substrate. Its met3 bottom
# plate (base) rises on a tab to the base track, its top plate (boost) on a
# met4 strap. The lowest track stays 2 um above the plate, so the boost
# landing keeps well clear of the bottom plate and no wire runs under it.
set capx 36.0
set capy [expr {[dict get $terminaltracks base] - 2.0 - 7.2}]
place $mim boostcap $capx $capy
set x [expr {$capx + 5.0}]
set y [dict get $terminaltracks base]
rect metal3 [expr {$x - 0.25}] [expr {$capy + 7.0}] [expr {$x + 0.25}] $y
via2 $x $y
reach terminal base $x
set x [expr {$capx - 5.0}]
set y [dict get $terminaltracks boost]
rect metal4 [expr {$x - 0.25}] [expr {$capy + 6.0}] [expr {$x + 0.25}] $y
via3 $x $y
via2 $x $y
reach terminal boost $x

# Jumpers between the gate and terminal tracks, each in a gap of its span
set jumpers [list \
    hold   [expr {[lindex $gaps 0] - 1.0}] \
    track  [lindex $gaps 0] \
    reset  [expr {[lindex $gaps 0] + 1.0}] \
    enable [expr {[lindex $gaps 2] - 1.0}] \
    gate   [lindex $gaps 2] \
    vdd    [expr {[lindex $gaps 2] + 1.0}]]
foreach {net x} $jumpers {
    set top [dict get $gatetracks $net]
    set bottom [dict get $terminaltracks $net]
    rect metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
    via2 $x $top
    via2 $x $bottom
    reach gate $net $x
    reach terminal $net $x
}

# Ports at the ends of their tracks
reach gate sample 4.5
reach terminal vss 4.5
reach terminal in [expr {$switchx + 1.6}]

# Tracks (met2), from end to end of their landings
foreach entry [lsort [array names reach]] {
    lassign [split $entry :] group net
    set y [dict get [expr {$group eq "gate" ? $gatetracks : $terminaltracks}] $net]
    set left [expr {[tcl::mathfunc::min {*}$reach($entry)] - 0.25}]
    set right [expr {[tcl::mathfunc::max {*}$reach($entry)] + 0.25}]
    rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
}

# Ports, in the order of the schematic
pin in metal2 [expr {$switchx + 1.5}] [dict get $terminaltracks in] 1
pin out metal1 [expr {$switchx + 0.22}] $switchc 2
pin sample metal2 4.6 [dict get $gatetracks sample] 3
pin vdd metal3 [dict get $jumpers vdd] -4.0 4
pin vss metal2 4.6 [dict get $terminaltracks vss] 5

# Output: the .mag tree here, and a GDS beside it for the picture
select top cell
writeall force
gds write ../sampler.gds
quit -noprompt
