set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/integrator1_magic.gds"}]
random seed 1

# loop geometry, in microns
set values [open spice/loop_values.spice]
foreach line [split [read $values] "\n"] {
    if {[string match ".param *" $line]} {
        foreach {_ name value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)u\M} $line] {
            set geometry($name) $value
        }
    }
}
close $values
foreach name {res_w rin_l ru_l c1_w} {
    if {![info exists geometry($name)]} {
        puts stderr "spice/loop_values.spice gives no $name in microns"
        exit 1
    }
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

set dry 0
proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} {
        return
    }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a stub runs from a device terminal to its net's track in the channel above or below
proc stub {side x y net layer width} {
    global stubs
    lappend stubs [list $side $x $y $net $layer $width]
}

set instance 0
proc place {generator x y args} {
    global instance dry
    if {$dry} {
        return
    }
    incr instance
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator i$instance {*}$args doports 0
}

# mos units: width and length of a finger, fingers, even strips, odd strips, gate
proc mos {kind x y w l nf even odd gate} {
    set margin [expr {$kind eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    place $kind $x $y w $w l $l nf $nf guard 0 topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set centre [expr {$x + $margin + 0.15 + $k * $pitch}]
        stub up $centre [expr {$y + $w + 0.30}] [expr {$k % 2 ? $odd : $even}] m1 0.26
    }
    set first [expr {$x + $margin + 0.34 + $l / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    rect metal1 [expr {$first - 0.2}] [expr {$y + 0.045}] [expr {$last + 0.2}] [expr {$y + 0.255}]
    stub down $first [expr {$y + 0.255}] $gate m1 0.3
    return [expr {2 * $margin + $nf * $pitch + 0.30}]
}

proc tap {kind x y height net} {
    if {$kind eq "sg13_lv_pmos"} {
        rect nsubstratendiff $x [expr {$y + 0.37}] [expr {$x + 0.8}] [expr {$y + 0.37 + $height}]
        rect nsubstratencontact [expr {$x + 0.15}] [expr {$y + 0.52}] [expr {$x + 0.65}] [expr {$y + 0.22 + $height}]
        rect metal1 [expr {$x + 0.09}] [expr {$y + 0.46}] [expr {$x + 0.71}] [expr {$y + 0.28 + $height}]
    } else {
        rect psubstratepdiff $x [expr {$y + 0.37}] [expr {$x + 0.8}] [expr {$y + 0.37 + $height}]
        rect psubstratepcontact [expr {$x + 0.15}] [expr {$y + 0.52}] [expr {$x + 0.65}] [expr {$y + 0.22 + $height}]
        rect metal1 [expr {$x + 0.09}] [expr {$y + 0.46}] [expr {$x + 0.71}] [expr {$y + 0.28 + $height}]
    }
    stub up [expr {$x + 0.4}] [expr {$y + $height}] $net m1 0.3
    return 0.8
}

# resistor segments: the top end's net, then the bottom end's
proc resistor {kind x y w l top bottom} {
    place $kind $x $y w $w l $l bar 0 guard 0 vias 0
    stub up [expr {$x + $w / 2.0}] [expr {$y + $l + 0.71}] $top m1 0.3
    stub down [expr {$x + $w / 2.0}] [expr {$y + 0.15}] $bottom m1 0.3
}

# a dummy segment has both ends strapped in metal2 and tied to vss from below
proc dummy {kind x y w l} {
    place $kind $x $y w $w l $l bar 0 guard 0 vias 0
    set centre [expr {$x + $w / 2.0}]
    rect metal2 [expr {$centre - 0.15}] [expr {$y + 0.0}] [expr {$centre + 0.15}] [expr {$y + $l + 0.86}]
    rect m2contact [expr {$centre - 0.15}] [expr {$y + 0.0}] [expr {$centre + 0.15}] [expr {$y + 0.3}]
    rect m2contact [expr {$centre - 0.15}] [expr {$y + $l + 0.56}] [expr {$centre + 0.15}] [expr {$y + $l + 0.86}]
    stub down $centre [expr {$y + 0.15}] vss m1 0.3
}

# capacitor units: the top plate's net, then the bottom plate's; both reach down
proc capacitor {x y side top bottom} {
    place cap_cmim $x $y w $side l $side
    stub down [expr {$x + 0.7}] $y $bottom m5 0.6
    stub down [expr {$x + $side - 0.5}] [expr {$y + 0.8}] $top m6 1.8
    return [expr {$side + 1.2}]
}

set rows {}
proc row {name kind body} {
    global rows
    lappend rows [list $name $kind $body]
}

# main resistor array: Rin in the middle, the dac segments interleaved around it
set dac {}
foreach index {1 2 3 4 5 6 7} {
    lappend dac ${index}p ${index}m
}
set columns {}
lappend columns {dummy} {dummy}
foreach segment {1 2 3 4 5 6 7 8} {
    set order [expr {$segment % 2 ? $dac : [lreverse $dac]}]
    foreach unit $order {
        lappend columns [list dac $unit $segment]
    }
    if {$segment == 4} {
        foreach unit {p1 m1 m2 p2 p3 m3 m4 p4} {
            lappend columns [list rin $unit]
        }
    }
}
lappend columns {dummy} {dummy}

proc dac_nets {unit segment} {
    set chain [list d$unit]
    for {set k 1} {$k < 8} {incr k} {
        lappend chain ru$unit$k
    }
    lappend chain [expr {[string index $unit 1] eq "p" ? "vgp" : "vgm"}]
    set before [lindex $chain [expr {$segment - 1}]]
    set after [lindex $chain $segment]
    return [expr {$segment % 2 ? [list $before $after] : [list $after $before]}]
}

proc rin_nets {unit} {
    set side [string index $unit 0]
    set segment [string index $unit 1]
    set chain [list in$side rin${side}1 rin${side}2 rin${side}3 [expr {$side eq "p" ? "vgm" : "vgp"}]]
    set before [lindex $chain [expr {$segment - 1}]]
    set after [lindex $chain $segment]
    return [expr {$segment % 2 ? [list $before $after] : [list $after $before]}]
}

set pitch 1.6
proc draw_array {y} {
    global columns geometry pitch
    set w $geometry(res_w)
    set ru $geometry(ru_l)
    set rin $geometry(rin_l)
    set lift [expr {$ru - $rin}]
    set x 0.0
    set jumpers {}
    foreach column $columns {
        switch [lindex $column 0] {
            dummy {
                dummy rppd $x $y $w $ru
            }
            dac {
                lassign [dac_nets [lindex $column 1] [lindex $column 2]] top bottom
                resistor rppd $x $y $w $ru $top $bottom
            }
            rin {
                lassign [rin_nets [lindex $column 1]] top bottom
                set base [expr {$y + $lift}]
                place rppd $x $base w $w l $rin bar 0 guard 0 vias 0
                stub up [expr {$x + $w / 2.0}] [expr {$base + $rin + 0.71}] $top m1 0.3
                dict lappend jumpers $bottom [expr {$x + $w / 2.0}]
                dummy rppd $x $y $w [expr {$ru - $rin - 3.86}]
            }
        }
        set x [expr {$x + $pitch}]
    }

    # rin's lower ends meet on two short levels below it, clear of the dummies under them
    set base [expr {$y + $lift}]
    foreach {net level} {rinp1 0.8 rinp3 0.8 rinm1 1.6 rinm3 1.6} {
        lassign [dict get $jumpers $net] left right
        set level [expr {$base - $level}]
        foreach centre [list $left $right] {
            rect metal1 [expr {$centre - 0.15}] [expr {$level - 0.15}] [expr {$centre + 0.15}] [expr {$base + 0.2}]
            rect m2contact [expr {$centre - 0.15}] [expr {$level - 0.15}] [expr {$centre + 0.15}] [expr {$level + 0.15}]
        }
        rect metal2 [expr {$left - 0.15}] [expr {$level - 0.15}] [expr {$right + 0.15}] [expr {$level + 0.15}]
    }
    return [list $x [expr {$ru + 0.86}]]
}

# rows from the bottom up
row array array {}

row integrating_top capacitors {
    {c1 vgm fbp} {c1 vgp fbm} {c1 vgp fbm} {c1 vgm fbp}
    {28 zp outp} {26 cm2c outp} {8 outp vcs}
}

row integrating_bottom capacitors {
    {c1 vgp fbm} {c1 vgm fbp} {c1 vgm fbp} {c1 vgp fbm}
    {28 zm outm} {26 cm2c outm} {8 outm vcs}
}

# input pair: two ABBA rows in a well of their own, each row the mirror of the other
row pair_bottom sg13_lv_pmos {
    {tap tail}
    {10 4 2 tail tail tail} {10 4 2 tail o1p vgp}
    {tap tail}
    {10 4 2 tail o1m vgm} {10 4 2 tail o1m vgm}
    {tap tail}
    {10 4 2 tail o1p vgp} {10 4 2 tail o1p vgp}
    {tap tail}
    {10 4 2 tail o1m vgm} {10 4 2 tail o1m vgm}
    {tap tail}
    {10 4 2 tail o1p vgp} {10 4 2 tail tail tail}
    {tap tail}
}

row pair_top sg13_lv_pmos {
    {tap tail}
    {10 4 2 tail tail tail} {10 4 2 tail o1m vgm}
    {tap tail}
    {10 4 2 tail o1p vgp} {10 4 2 tail o1p vgp}
    {tap tail}
    {10 4 2 tail o1m vgm} {10 4 2 tail o1m vgm}
    {tap tail}
    {10 4 2 tail o1p vgp} {10 4 2 tail o1p vgp}
    {tap tail}
    {10 4 2 tail o1m vgm} {10 4 2 tail tail tail}
    {tap tail}
}

row bias_p sg13_lv_pmos {
    {tap vdd}
    {4 4 3 vdd tail pb} {6.5 2 2 vdd tail cm1c}
    {tap vdd}
    {4 4 1 vdd pb pb} {2 4 1 vdd nb pb} {2 1 1 vdd sc sc} {1 1 1 vdd cm1s sc}
    {tap vdd}
    {2 2 1 vdd cm1s cm1s} {2 2 1 vdd c1 c1} {2 2 1 vdd cm2s c1}
    {tap vdd}
}

row output_p sg13_lv_pmos {
    {tap vdd}
    {2 0.5 1 vdd vdd vdd}
    {2 1 2 vdd outp cm2c} {2 0.5 5 vdd outp pgp} {2 0.5 1 vdd pgp pgp}
    {tap vdd}
    {2 0.5 1 vdd pgm pgm} {2 0.5 5 vdd outm pgm} {2 1 2 vdd outm cm2c}
    {2 0.5 1 vdd vdd vdd}
    {tap vdd}
}

row fast_n sg13_lv_nmos {
    {tap vss}
    {1 0.13 1 vss vss vss}
    {1 0.13 10 vss outp o1p} {1 0.13 1 vss pgm o1p} {1 0.13 1 vss sc o1p}
    {1 0.13 1 vss sc o1m} {1 0.13 1 vss pgp o1m} {1 0.13 10 vss outm o1m}
    {1 0.13 1 vss vss vss}
    {tap vss}
}

row cascodes sg13_lv_nmos {
    {tap vss}
    {9.78 10 1 vss vss vss}
    {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb}
    {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb}
    {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb}
    {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb} {9.78 10 1 n3m o1m nb} {9.78 10 1 n3p o1p nb}
    {9.78 10 1 vss vss vss}
    {tap vss}
}

row loads sg13_lv_nmos {
    {tap vss}
    {9.78 10 1 vss vss vss}
    {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb}
    {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb}
    {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb}
    {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb} {9.78 10 1 vss n3m nb} {9.78 10 1 vss n3p nb}
    {9.78 10 1 vss vss vss}
    {tap vss}
}

row bias_n sg13_lv_nmos {
    {tap vss}
    {4 4 1 vss ibias ibias} {4 4 1 vss pb ibias} {3 4 1 vss cm1s ibias} {2 4 1 vss ct ibias}
    {tap vss}
    {4 4 1 ct c1 vcs} {4 4 1 ct cm2s vcmo}
    {tap vss}
    {10 10 2 nr nb nb} {10 10 2 vss nr nb}
    {tap vss}
}

row compensation resistors {
    {dummy rhigh 0.5 46}
    {resistor rppd 1 40 o1p zp}
    {resistor rhigh 0.5 46 outp rcmp1}
    {resistor rhigh 0.5 46 outm rcmm1}
    {resistor rhigh 0.5 46 rcmp2 rcmp1}
    {resistor rhigh 0.5 46 rcmm2 rcmm1}
    {resistor rhigh 0.5 46 rcmp2 rcmp3}
    {resistor rhigh 0.5 46 rcmm2 rcmm3}
    {resistor rhigh 0.5 46 rcmp4 rcmp3}
    {resistor rhigh 0.5 46 rcmm4 rcmm3}
    {resistor rhigh 0.5 46 rcmp4 rcmp5}
    {resistor rhigh 0.5 46 rcmm4 rcmm5}
    {resistor rhigh 0.5 46 rcmp6 rcmp5}
    {resistor rhigh 0.5 46 rcmm6 rcmm5}
    {resistor rhigh 0.5 46 rcmp6 rcmp7}
    {resistor rhigh 0.5 46 rcmm6 rcmm7}
    {resistor rhigh 0.5 46 vcs rcmp7}
    {resistor rhigh 0.5 46 vcs rcmm7}
    {resistor rppd 1 40 o1m zm}
    {dummy rhigh 0.5 46}
}

# drawing a row returns its width and height
proc draw_row {kind body y} {
    global geometry
    set x 0.0
    set height 0.0
    switch $kind {
        array {
            return [draw_array $y]
        }
        resistors {
            foreach unit $body {
                lassign $unit what generator w l top bottom
                if {$what eq "dummy"} {
                    dummy $generator $x $y $w $l
                } else {
                    resistor $generator $x $y $w $l $top $bottom
                }
                set height [expr {max($height, $l + 0.86)}]
                set x [expr {$x + 2.4}]
            }
        }
        capacitors {
            set c1 [expr {$geometry(c1_w) / 2.0}]
            foreach unit $body {
                lassign $unit side top bottom
                if {$side eq "c1"} {
                    set side $c1
                }
                set side [snap $side]
                set x [expr {$x + [capacitor $x $y $side $top $bottom] + 1.0}]
                set height [expr {max($height, $side + 1.2)}]
            }
        }
        default {
            set tallest 0.0
            foreach unit $body {
                if {[lindex $unit 0] ne "tap"} {
                    set tallest [expr {max($tallest, [lindex $unit 0])}]
                }
            }
            # latch-up: no diffusion may lie 20 um from a tie, so a tie is added wherever ties would lie 34 um apart
            set x 0.8
            set tied 0.0
            set supply [lindex [lsearch -inline -index 0 $body tap] 1]
            foreach unit $body {
                if {[lindex $unit 0] eq "tap"} {
                    set x [expr {$x + 0.2 + [tap $kind [expr {$x + 0.2}] $y $tallest [lindex $unit 1]] + 0.8}]
                    set tied $x
                    continue
                }
                set w [lindex $unit 0]
                set l [lindex $unit 1]
                set nf [lindex $unit 2]
                if {$x + $nf * ($l + 0.38) + 1.0 - $tied > 34.0} {
                    set x [expr {$x + 0.2 + [tap $kind [expr {$x + 0.2}] $y $tallest $supply] + 0.8}]
                    set tied $x
                }
                set x [expr {$x + [mos $kind $x $y {*}$unit] + 0.6}]
            }
            if {$kind eq "sg13_lv_pmos"} {
                rect nwell 0 [expr {$y + 0.06}] $x [expr {$y + $tallest + 0.68}]
            }
            set height [expr {$tallest + 0.68}]
        }
    }
    return [list $x $height]
}

# tracks: each net of a channel zone gets one metal2 track, packed left to right
proc pack {intervals} {
    set ends {}
    set tracks {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net left right
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $left} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        lappend tracks [list $net $left $right $chosen]
    }
    return [list $tracks [llength $ends]]
}

# measure each row and its stubs with the rows undrawn
set dry 1
set measured {}
set widest 0.0
foreach entry $rows {
    lassign $entry name kind body
    set stubs {}
    lassign [draw_row $kind $body 0.0] width height
    lappend measured [list $width $height $stubs]
    set widest [expr {max($widest, $width)}]
}
set dry 0

# channel c lies below row c: its lower zone takes the up stubs of row c - 1, its upper zone the down stubs of row c
set count [llength $rows]
set ports {inp inm d1p d2p d3p d4p d5p d6p d7p d1m d2m d3m d4m d5m d6m d7m
    outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias vdd vss}
array set zone_nets {}
array set presence {}
for {set c 0} {$c <= $count} {incr c} {
    foreach {zone row side} [list lower [expr {$c - 1}] up upper $c down] {
        set zone_nets($c,$zone) {}
        if {$row < 0 || $row >= $count} {
            continue
        }
        foreach item [lindex $measured $row 2] {
            lassign $item direction x _ net
            if {$direction ne $side} {
                continue
            }
            if {![dict exists $zone_nets($c,$zone) $net]} {
                dict set zone_nets($c,$zone) $net [list $x $x]
                incr presence($net)
            }
            lassign [dict get $zone_nets($c,$zone) $net] left right
            dict set zone_nets($c,$zone) $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        }
    }
}

# a net on more than one track gets a metal3 trunk just right of its terminals, clear of other trunks and via stacks
set blocked {}
for {set r 0} {$r < $count} {incr r} {
    foreach item [lindex $measured $r 2] {
        lassign $item side x _ net layer
        if {$layer in {m5 m6}} {
            lappend blocked [list $x $r $r 1.0]
        }
    }
}
set trunk_x [dict create]
foreach net [lsort [array names presence]] {
    if {$presence($net) < 2} {
        continue
    }
    set low $count
    set high 0
    set right 0.0
    for {set c 0} {$c <= $count} {incr c} {
        foreach zone {lower upper} {
            if {[dict exists $zone_nets($c,$zone) $net]} {
                set low [expr {min($low, $c)}]
                set high [expr {max($high, $c)}]
                set right [expr {max($right, [lindex [dict get $zone_nets($c,$zone) $net] 1])}]
            }
        }
    }
    set x [expr {$right + 0.8}]
    while {1} {
        set free 1
        foreach item $blocked {
            lassign $item other from to clearance
            if {$from <= $high && $to >= $low && abs($other - $x) < $clearance} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
        set x [expr {$x + 0.4}]
    }
    dict set trunk_x $net $x
    lappend blocked [list $x $low $high 0.8]
}
foreach net $ports {
    if {![info exists presence($net)]} {
        puts stderr "the port $net has no terminal"
        exit 1
    }
}

array set assigned {}
array set tracks_in {}
for {set c 0} {$c <= $count} {incr c} {
    foreach zone {lower upper} {
        set intervals {}
        dict for {net span} $zone_nets($c,$zone) {
            lassign $span left right
            if {[dict exists $trunk_x $net]} {
                set right [dict get $trunk_x $net]
            }
            lappend intervals [list $net [expr {$left - 0.3}] [expr {$right + 0.3}]]
        }
        lassign [pack $intervals] tracks number
        set assigned($c,$zone) $tracks
        set tracks_in($c,$zone) $number
    }
}

# rows and channels bottom up
load integrator1 -force
drc off
set y 0.0
set routes {}
array set track_of {}
set drawn {}
for {set c 0} {$c <= $count} {incr c} {
    set base $y
    set lower $tracks_in($c,lower)
    set upper $tracks_in($c,upper)
    set start [expr {$base + 1.2 + $lower * 0.8 + ($lower > 0 && $upper > 0 ? 1.0 : 0.0)}]
    foreach zone {lower upper} first [list [expr {$base + 1.2}] $start] {
        foreach item $assigned($c,$zone) {
            lassign $item net left right index
            set level [expr {$first + $index * 0.8}]
            set track_of($c,$zone,$net) $level
            lappend routes [list $net $left $right $level]
        }
    }
    set y [expr {max($start + max($upper - 1, 0) * 0.8 + 1.4, $base + 3.0)}]
    if {$c < $count} {
        lassign [lindex $rows $c] name kind body
        set stubs {}
        lassign [draw_row $kind $body $y] width height
        lappend drawn $stubs
        set y [expr {$y + $height}]
    }
}

# stubs down or up to their tracks
proc via_stack {x level from} {
    if {$from eq "m6"} {
        rect via5 [expr {$x - 0.45}] [expr {$level - 0.45}] [expr {$x + 0.45}] [expr {$level + 0.45}]
        rect metal5 [expr {$x - 0.75}] [expr {$level - 0.75}] [expr {$x + 0.75}] [expr {$level + 0.75}]
    }
    if {$from in {m5 m6}} {
        rect via4 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
        rect metal4 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        rect via3 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
        rect metal3 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        rect m3contact [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    } else {
        rect m2contact [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    }
}

for {set r 0} {$r < $count} {incr r} {
    foreach item [lindex $drawn $r] {
        lassign $item side x from net layer width
        set c [expr {$side eq "up" ? $r + 1 : $r}]
        set level $track_of($c,[expr {$side eq "up" ? "lower" : "upper"}],$net)
        set half [expr {$width / 2.0}]
        set reach [dict get {m1 0.15 m5 0.15 m6 0.9} $layer]
        set far [expr {$side eq "up" ? $level + $reach : $level - $reach}]
        rect [dict get {m1 metal1 m5 metal5 m6 metal6} $layer] [expr {$x - $half}] [expr {min($from, $far)}] [expr {$x + $half}] [expr {max($from, $far)}]
        via_stack $x $level $layer
    }
}

# tracks, trunks and port labels
set levels [dict create]
set ends [dict create]
foreach route $routes {
    lassign $route net left right level
    rect metal2 $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
    dict lappend levels $net $level
    dict set ends $net [list $right $level]
}
dict for {net x} $trunk_x {
    set on [lsort -real [dict get $levels $net]]
    foreach level $on {
        rect m3contact [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $on 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $on end] + 0.15}]
}
foreach net $ports {
    lassign [dict get $ends $net] right level
    box [snap [expr {$right - 0.45}]]um [snap [expr {$level - 0.15}]]um [snap [expr {$right - 0.15}]]um [snap [expr {$level + 0.15}]]um
    label $net c metal2
    port make
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "integrator1: [llength $routes] tracks, [dict size $trunk_x] trunks, $instance devices drawn"
quit -noprompt
