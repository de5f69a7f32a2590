drc off
snap internal
units microns

set pdk $env(PDK_ROOT)/sky130A
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set top [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "cbsc_int1"}]
file mkdir $out/probe

# device sizes, as the schematics have them: model, width of one unit, length, units or fingers,
# and for resistors the model, length and upright segments
set size {
    int1.input_n       {nfet_01v8_lvt 4 0.15 1}
    int1.input_p       {pfet_01v8_lvt 8 0.35 1}
    int1.sample        {nfet_01v8 2 0.15 1}
    int1.transfer      {nfet_01v8_lvt 4 0.15 1}
    int1.transfer_p    {pfet_01v8_lvt 8 0.35 1}
    int1.dac_n         {nfet_01v8 4 0.15 1}
    int1.dac_p         {pfet_01v8 6 0.15 2}
    int1.reset         {nfet_01v8 0.5 0.15 1}
    int1.cap           11.03
    ramp.units         8
    ramp.source_p      {pfet_01v8 4 1}
    ramp.cascode_p     {pfet_01v8 4 0.5}
    ramp.coarse_p      {pfet_01v8 6 0.25 4}
    ramp.fine_p        {pfet_01v8 2 0.25}
    ramp.source_n      {nfet_01v8 2 1}
    ramp.cascode_n     {nfet_01v8 2 0.5}
    ramp.coarse_n      {nfet_01v8 3 0.15}
    ramp.fine_n        {nfet_01v8 0.5 0.15}
    ramp.dump          {nfet_01v8 1 0.15}
    ramp.fine_dump     {nfet_01v8 0.42 0.15}
    preset.n           {nfet_01v8 4 0.15}
    preset.p           {pfet_01v8 8 0.15}
    preset.p_units     4
    cmr.switch_n       {nfet_01v8_lvt 1 0.15}
    cmr.switch_p       {pfet_01v8_lvt 2 0.35}
    cmr.sense_cap      3.4
    cmr.hold_cap       22.21
    seq.preset_r       {res_high_po_0p35 46 4}
    seq.preset_c       8
    seq.arm_r          {res_high_po_0p35 25 2}
    seq.arm_c          8
    seq.equaliser_r    {res_high_po_0p35 15 2}
    seq.equaliser_c    8
    seq.limit_c        13.1
    seq.limit_reset    {nfet_01v8 1 0.15}
    det.pair           {pfet_01v8_lvt 15 0.5 1 -15}
    det.pair_units     10
    det.chop           {nfet_01v8_lvt 3 0.15}
    det.equalise       {nfet_01v8_lvt 1 0.15}
    det.tail           {pfet_01v8 1 1}
    det.tail_units     58
    det.tail2_units    29
    det.mirror         {pfet_01v8 1 1}
    det.bias           {nfet_01v8 1 2}
    det.bias_units     10
    det.bias_mirror_units 2
    det.load           {res_high_po_0p35 8.5}
    det.second_p       {pfet_01v8_lvt 8 0.5}
    det.second_n       {nfet_01v8_lvt 4 0.5}
    det.clamp          {nfet_01v8_lvt 0.5 0.15}
    det.third_n        {nfet_01v8_lvt 2 0.15}
    det.third_p        {pfet_01v8 1 0.15}
}

proc size {key} { return [dict get $::size $key] }

# geometry

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# every metal rectangle is booked to the current net, and one that comes closer to
# another net's than the metal's spacing is reported as a short
set net ""
set shorts 0
array set spacing {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.4 m5 1.6}

proc on {name} { set ::net $name }

proc book {layer x1 y1 x2 y2} {
    set gap $::spacing($layer)
    set bins {}
    for {set i [expr {int(floor(($x1 - $gap) / 5.0))}]} {$i <= int(floor(($x2 + $gap) / 5.0))} {incr i} {
        for {set j [expr {int(floor(($y1 - $gap) / 5.0))}]} {$j <= int(floor(($y2 + $gap) / 5.0))} {incr j} {
            lappend bins $layer,$i,$j
        }
    }
    foreach bin $bins {
        if {![info exists ::shapes($bin)]} { continue }
        foreach shape $::shapes($bin) {
            lassign $shape other a b c d
            if {$other eq $::net} { continue }
            if {$x1 < $c + $gap - 0.001 && $a < $x2 + $gap - 0.001 && $y1 < $d + $gap - 0.001 && $b < $y2 + $gap - 0.001} {
                puts "short: $layer $::net against $other near [grid $x1] [grid $y1]"
                incr ::shorts
                break
            }
        }
    }
    foreach bin $bins { lappend ::shapes($bin) [list $::net $x1 $y1 $x2 $y2] }
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set x1 [grid $x1]
    set y1 [grid $y1]
    set x2 [grid $x2]
    set y2 [grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$::net ne "" && [info exists ::spacing($layer)]} { book $layer $x1 $y1 $x2 $y2 }
}

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc square {x y half} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

# vias, drawn here because the kit's via procedures want internal units; the metal pads of
# mcon and via1 are stretched vertically, so that pads side by side keep their spacing
proc via {kind x y} {
    switch $kind {
        mcon {
            square $x $y 0.085
            paint mcon
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
        }
        v1 {
            square $x $y 0.13
            paint via1
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
        v2 {
            square $x $y 0.14
            paint via2
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
            rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
        }
        v3 {
            square $x $y 0.16
            paint via3
            rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
            rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        }
        v4 {
            square $x $y 0.59
            paint via4
            rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
            rect m5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
        }
    }
}

# a via stack between two metals, with pads that meet the minimum area on the metals between
# metal5 top-plate lane from its units out to the trunk on its side
proc lane_to_trunk {y low high x side} {
    if {$side eq "left"} {
        hwire m5 $y [expr {$x - 0.8}] [expr {$high + 0.8}] 1.6
    } else {
        hwire m5 $y [expr {$low - 0.8}] [expr {$x + 0.8}] 1.6
    }
    via v4 $x $y
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via v$level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# labels are kept apart, to be put on the flat copy that is written out
proc pin_label {name layer x y {port 1}} {
    lappend ::labels($::cell) [list $name $layer $x $y $port]
}

proc put_labels {cell} {
    if {![info exists ::labels($cell)]} { return }
    foreach entry $::labels($cell) {
        lassign $entry name layer x y port
        square $x $y 0.07
        label $name FreeSans 0.1 0 0 0 c $layer
        if {$port} { port make }
    }
}

# generated devices

# a saved .mag as layer -> list of rectangles in microns
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set unit 0.01
    set chan [open $file]
    while {[gets $chan line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $chan
    return $rects
}

# generate a device once, and read back its drawn geometry from a flat copy, so that
# the generated cell itself is never tied to a file
proc device {kind args} {
    set key [list $kind {*}$args]
    if {[info exists ::devices($key)]} { return $::devices($key) }
    set parent $::cell
    select clear
    # the generators measure boxes in internal units
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    units microns
    load $name
    flatten probe_$name
    load probe_$name
    save $::out/probe/probe_$name
    load $parent
    cellname delete probe_$name
    set ::devices($key) [list $name [mag_rects $::out/probe/probe_$name.mag]]
    return $::devices($key)
}

proc bounds {rects} {
    set box [lindex $rects 0]
    foreach r $rects {
        set box [list [expr {min([lindex $box 0], [lindex $r 0])}] [expr {min([lindex $box 1], [lindex $r 1])}] \
            [expr {max([lindex $box 2], [lindex $r 2])}] [expr {max([lindex $box 3], [lindex $r 3])}]]
    }
    return $box
}

# a new cell to draw in, with the short check started afresh
proc start {name} {
    cellname create $name
    load $name
    set ::cell $name
    set ::net ""
    array unset ::shapes
    array unset ::track
    array unset ::span
    array unset ::landed
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# a MOSFET centred at x y, with its gate contacts on the top or bottom side and the share of
# each strip that carries mcons (+15 keeps them to the lower 15%); the dict holds
# absolute places: each of d and s a list of {x bottom top} metal1 strips, g the gate pads
proc fet {model w l nf x y {side bottom} {cover 100}} {
    set polarity [string index $model 0]
    lassign $cover source_cover drain_cover
    if {$drain_cover eq ""} { set drain_cover $source_cover }
    set args [list w $w l $l nf $nf guard 0 topc [expr {$side eq "top"}] botc [expr {$side ne "top"}] \
        viasrc $source_cover viadrn $drain_cover]
    lassign [device $model {*}$args] cell rects
    place $cell $x $y

    # a strip's metal1 is where its mcons are, which a partial cover keeps to one end
    set contacts {}
    foreach r [dict get $rects ${polarity}diffc] {
        set cx [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        foreach v [dict get $rects viali] {
            if {abs(([lindex $v 0] + [lindex $v 2]) / 2.0 - $cx) < 0.01 && [lindex $v 1] >= [lindex $r 1] - 0.001} {
                lappend contacts [list [expr {$x + $cx}] [expr {$y + [lindex $v 1] - 0.06}] [expr {$y + [lindex $v 3] + 0.06}]]
            }
        }
    }
    set contacts [lsort -real -index 0 $contacts]
    set drains {}
    set sources {}
    set index 0
    foreach contact $contacts {
        if {$index % 2 == 0} { lappend drains $contact } else { lappend sources $contact }
        incr index
    }
    # with metal kept to opposite ends of the strips, the drain is the strip whose metal
    # lies at the end that the drain cover names
    if {$nf == 1 && $source_cover ne $drain_cover} {
        lassign $contacts first second
        set low [expr {[lindex $first 1] + [lindex $first 2] < [lindex $second 1] + [lindex $second 2]}]
        if {([string index $drain_cover 0] eq "+") == $low} {
            set drains [list $first]
            set sources [list $second]
        } else {
            set drains [list $second]
            set sources [list $first]
        }
    }
    # short multi-finger devices have their gate pads on alternate sides
    set pads [lmap r [dict get $rects polycont] {
        list [expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {$y + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }]
    set pads [lsort -real -index 0 $pads]
    set gates [lmap pad $pads { lindex $pad 0 }]
    set levels [lsort -real -unique [lmap pad $pads { lindex $pad 1 }]]
    set gate_y [expr {$side eq "top" ? [lindex $levels end] : [lindex $levels 0]}]
    set xs [lmap c $contacts { lindex $c 0 }]
    return [dict create d $drains s $sources g $gates gy $gate_y pads $pads \
        left [lindex $xs 0] right [lindex $xs end] x $x y $y w $w]
}

# width of a device's diffusion
proc fet_span {spec} {
    lassign $spec model w l nf
    if {$nf eq ""} { set nf 1 }
    lassign [device $model w $w l $l nf $nf guard 0] - rects
    set boxes {}
    dict for {layer list} $rects {
        if {[regexp {^[np](diff|diffc|mos|moslvt)$} $layer]} { lappend boxes {*}$list }
    }
    lassign [bounds $boxes] x1 - x2
    return [expr {$x2 - $x1}]
}

# a drain or source strip brought to via1 near the end that faces the way out
proc contact_via {contact way} {
    lassign $contact x bottom top
    set y [expr {$way eq "up" ? $top - 0.18 : $bottom + 0.18}]
    via v1 $x $y
    return [list $x $y]
}

# the gate pads of a device joined and run out sideways to a via1
proc gate_via {dev toward {reach 0.8}} {
    set y [dict get $dev gy]
    set gates [dict get $dev g]
    set x [expr {$toward eq "right" ? [dict get $dev right] + $reach : [dict get $dev left] - $reach}]
    set levels [lsort -real -unique [lmap pad [dict get $dev pads] { lindex $pad 1 }]]
    foreach level $levels {
        set xs [lmap pad [dict get $dev pads] { expr {[lindex $pad 1] == $level ? [lindex $pad 0] : [continue]} }]
        if {$toward eq "right"} {
            hwire m1 $level [expr {[lindex $xs 0] - 0.145}] [expr {$x + 0.13}] 0.23
        } else {
            hwire m1 $level [expr {$x - 0.13}] [expr {[lindex $xs end] + 0.145}] 0.23
        }
    }
    if {[llength $levels] > 1} { vwire m1 $x [lindex $levels 0] [lindex $levels end] 0.26 }
    via v1 $x $y
    return [list $x $y]
}

# a metal2 strap across every drain or source strip of a device, at height y
proc strap {dev term y} {
    set xs {}
    foreach contact [dict get $dev $term] {
        via v1 [lindex $contact 0] $y
        lappend xs [lindex $contact 0]
    }
    hwire m2 $y [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] 0.36
    return $xs
}

# substrate and well taps: a strip of contacts with local interconnect and metal1 over it
proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# kit standard cells, with pin access points from the cell's own labels

proc cell_pins {cell} {
    if {[info exists ::pins($cell)]} { return $::pins($cell) }
    set pins [dict create]
    set chan [open $::pdk/libs.ref/sky130_fd_sc_hd/mag/$cell.mag]
    while {[gets $chan line] >= 0} {
        if {[regexp {^flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c d pin]} {
            dict lappend pins $pin [list [expr {($a + $c) * 0.0025}] [expr {($b + $d) * 0.0025}]]
        }
        if {[regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $line -> wide high]} {
            dict set pins _width [expr {$wide * 0.005}]
        }
    }
    close $chan
    set ::pins($cell) $pins
    return $pins
}

# a row of kit cells from x, with its ground rail centred on y; name -> {cell x y}
proc cell_row {x y cells} {
    set placed [dict create]
    foreach {name cell} $cells {
        set cell sky130_fd_sc_hd__$cell
        place $cell $x $y
        identify $name
        dict set placed $name [list $cell $x $y]
        set x [expr {$x + [dict get [cell_pins $cell] _width]}]
    }
    dict set placed _end $x
    return $placed
}

# a list of kit cells with a tap cell at each end and wherever a run would pass 10 um
proc with_taps {cells} {
    set tapped [list tap0 tapvpwrvgnd_1]
    set run 0.0
    foreach {name cell} $cells {
        set width [dict get [cell_pins sky130_fd_sc_hd__$cell] _width]
        if {$run + $width > 10.0} {
            lappend tapped tap[llength $tapped] tapvpwrvgnd_1
            set run 0.0
        }
        lappend tapped $name $cell
        set run [expr {$run + $width}]
    }
    lappend tapped tap[llength $tapped] tapvpwrvgnd_1
    return $tapped
}

# a kit cell pin brought up to via1, with the via kept clear of the rails
proc cell_pin {placed name pin} {
    lassign [dict get $placed $name] cell x0 y0
    set points [dict get [cell_pins $cell] $pin]
    set choice [lindex $points 0]
    foreach point $points {
        if {[lindex $point 1] > 0.7 && [lindex $point 1] < 2.0} { set choice $point }
    }
    lassign $choice px py
    set x [expr {$x0 + $px}]
    set y [expr {$y0 + $py}]
    square $x $y 0.085
    paint mcon
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    set vy $y
    if {$py < 0.7} { set vy [expr {$y0 + 0.75}] }
    if {$py > 2.0} { set vy [expr {$y0 + 1.97}] }
    rect m1 [expr {$x - 0.13}] [expr {min($y, $vy) - 0.1}] [expr {$x + 0.13}] [expr {max($y, $vy) + 0.1}]
    via v1 $x $vy
    return [list $x $vy]
}

# routing channels: one metal3 track per net, metal2 stubs up or down from the pins,
# metal4 trunks from afar; nets joined by | share a track on either side of the middle

proc channel {name y0 pitch nets} {
    set y [expr {$y0 + $pitch / 2.0}]
    foreach slot $nets {
        foreach net [split $slot |] {
            set ::track($name,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    set ::span($name) [dict create]
    return [expr {$y - $pitch / 2.0}]
}

proc track_y {name net} { return $::track($name,$net) }

proc reach {name net x} {
    if {[dict exists $::span($name) $net]} {
        lassign [dict get $::span($name) $net] low high
        dict set ::span($name) $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::span($name) $net [list $x $x]
    }
}

# metal2 from a via1 at point to the net's track
proc tie {name net point} {
    on $net
    lassign $point x y
    set ty [track_y $name $net]
    vwire m2 $x $y $ty 0.26
    reach $name $net $x

    # a stub that lands next to another of its net's shares that one's via
    if {[info exists ::landed($name,$net)]} {
        foreach other $::landed($name,$net) {
            if {abs($other - $x) < 0.6} {
                rect m2 [expr {min($x, $other) - 0.14}] [expr {$ty - 0.19}] [expr {max($x, $other) + 0.14}] [expr {$ty + 0.19}]
                return
            }
        }
    }
    via v2 $x $ty
    lappend ::landed($name,$net) $x
}

# metal4 from x y to the net's track
proc tie4 {name net x y {width 0.6}} {
    on $net
    set ty [track_y $name $net]
    vwire m4 $x $y $ty $width
    via v3 $x $ty
    rect m3 [expr {$x - 0.3}] [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
    reach $name $net $x
}

# a port on metal2 from the net's track down to the cell's lower edge
proc port_down {name net x {bottom 0}} {
    on $net
    set ty [track_y $name $net]
    via v2 $x $ty
    vwire m2 $x $bottom $ty 0.26
    reach $name $net $x
    pin_label $net m2 $x [expr {$bottom + 0.2}]
}

proc finish {name {width 0.4}} {
    dict for {net range} $::span($name) {
        on $net
        lassign $range low high
        hwire m3 [track_y $name $net] [expr {$low - 0.3}] [expr {$high + 0.3}] $width
    }
}

# one device of a row: near, far and gate are {net way}, and the near contact and the gate's
# run-out face toward; a gate that leaves upward has its contact on top, and a gate given as
# {net way pad} leaves straight from its pad. A device of several fingers takes its drains as
# near and its sources as far, strapped on metal2 at the ends of the strips that face their ways.
proc row_fet {name spec x y toward near far gate up down} {
    lassign $spec model w l nf cover
    if {$nf eq ""} { set nf 1 }
    if {$cover eq ""} { set cover 100 }
    lassign $gate gate_net gate_way gate_at
    set dev [fet $model $w $l $nf $x $y [expr {$gate_way eq "up" ? "top" : "bottom"}] $cover]
    identify $name
    if {$nf == 1} {
        lassign [dict get $dev d] left
        lassign [dict get $dev s] right
        if {$toward eq "right"} { set contacts [list $right $left] } else { set contacts [list $left $right] }
        if {[llength $cover] == 2} { set contacts [list $left $right] }
        foreach contact $contacts route [list $near $far] {
            lassign $route net way
            on $net
            tie [expr {$way eq "up" ? $up : $down}] $net [contact_via $contact $way]
        }
    } else {
        set same [expr {[lindex $near 1] eq [lindex $far 1]}]
        foreach term {d s} route [list $near $far] {
            lassign $route net way
            on $net
            set strips [dict get $dev $term]
            lassign [lindex $strips 0] - bottom top
            set sy [expr {$way eq "up" ? $top - 0.18 : $bottom + 0.18}]

            # a two-finger device whose terminals leave the same way: the outer strips are strapped
            # further in and tied from the first of them, clear of the middle strip's stub
            if {$same && $term eq "d"} {
                set sy [expr {$way eq "up" ? $sy - 0.9 : $sy + 0.9}]
                set xs [strap $dev $term $sy]
                tie [expr {$way eq "up" ? $up : $down}] $net [list [lindex $xs 0] $sy]
                continue
            }
            set xs [strap $dev $term $sy]
            tie [expr {$way eq "up" ? $up : $down}] $net [list [lindex $xs [expr {[llength $xs] / 2}]] $sy]
        }
    }
    on $gate_net
    if {$gate_at eq "pad"} {
        set gates [dict get $dev g]
        set point [list [lindex $gates 0] [dict get $dev gy]]
        if {[llength $gates] > 1} {
            hwire m1 [dict get $dev gy] [expr {[lindex $gates 0] - 0.2}] [expr {[lindex $gates end] + 0.2}] 0.23
        }
        via v1 {*}$point
    } else {
        set point [gate_via $dev $toward]
    }
    tie [expr {$gate_way eq "up" ? $up : $down}] $gate_net $point
    return $dev
}

# a row of switches on a common bottom line; entries are name spec x near far gate
proc switch_row {y entries toward up down} {
    foreach {name spec x near far gate} $entries {
        row_fet $name $spec $x [expr {$y + 1.65 + [lindex $spec 1] / 2.0}] $toward $near $far $gate $up $down
    }
}

# a leaf drawn as a stack, bottom to top, of
#   chan NAME NETS
#   row START PITCH TOWARD ENTRIES, entries being name spec near far gate ("-" leaves a place empty)
#   tap p|n NET WAY ?right?
#   cells START CELLS PINS RAILS, pins being name pin net way, rails the way to VDD and VSS
# between x0 and x1; a row's up and down are the channels next to it. Returns the height and
# the placed kit cells.
proc build {x0 x1 items {y0 0.0}} {
    set y $y0
    set layout {}
    foreach item $items {
        set rest [lassign $item kind]
        switch $kind {
            chan {
                lassign $rest name nets pitch
                if {$pitch eq ""} { set pitch 0.8 }
                set height [expr {[llength $nets] * $pitch + 0.6}]
                channel $name [expr {$y + 0.3}] $pitch $nets
            }
            row {
                set widest 0.42
                foreach {name spec x near far gate} [row_entries $rest] {
                    if {$name ne "-"} { set widest [expr {max($widest, [lindex $spec 1])}] }
                }
                set height [expr {$widest + 2.6}]
            }
            tap { set height 1.0 }
            cells { set height 3.9 }
        }
        lappend layout [list $kind $y $height $rest]
        set y [expr {$y + $height}]
    }

    set total $y
    set placed [dict create]
    set wells {}
    for {set index 0} {$index < [llength $layout]} {incr index} {
        lassign [lindex $layout $index] kind y height rest
        set down ""
        set up ""
        for {set other [expr {$index - 1}]} {$other >= 0} {incr other -1} {
            if {[lindex $layout $other 0] eq "chan"} { set down [lindex $layout $other 3 0]; break }
        }
        for {set other [expr {$index + 1}]} {$other < [llength $layout]} {incr other} {
            if {[lindex $layout $other 0] eq "chan"} { set up [lindex $layout $other 3 0]; break }
        }
        set middle [expr {$y + $height / 2.0}]
        switch $kind {
            row {
                lassign $rest start pitch toward entries well
                if {$well eq ""} { set well VDD }
                foreach {name spec x near far gate} [row_entries $rest] {
                    if {$name eq "-"} { continue }
                    set ::placed_at($name) [list [expr {$x0 + $x}] $middle]
                    row_fet $name $spec [expr {$x0 + $x}] $middle $toward $near $far $gate $up $down
                    if {[string index [lindex $spec 0] 0] eq "p"} { lappend wells [list $y [expr {$y + $height}] $well] }
                }
            }
            tap {
                lassign $rest type net way end
                on $net
                tap $type [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $middle
                set tx [expr {$end eq "right" ? $x1 - 0.6 : $x0 + 0.6}]
                via v1 $tx $middle
                tie [expr {$way eq "up" ? $up : $down}] $net [list $tx $middle]
                if {$type eq "n"} { lappend wells [list $y [expr {$y + $height}] $net] }
            }
            cells {
                lassign $rest start cells pins rails
                set ground [expr {$middle - 1.36}]
                set row [cell_row [expr {$x0 + $start}] $ground $cells]
                set placed [dict merge $placed $row]
                foreach {name pin net way} $pins {
                    on $net
                    set point [cell_pin $row $name $pin]
                    if {$way in {up both}} { tie $up $net $point }
                    if {$way in {down both}} { tie $down $net $point }
                }
                # the cells' own well reaches the item's top, to join a well drawn next to the row
                on ""
                rect nwell [expr {$x0 + $start - 0.2}] [expr {$ground + 1.305}] \
                    [expr {[dict get $row _end] + 0.2}] [expr {$y + $height}]

                # rails reach their channel through the taps at the row's ends
                set channel [expr {$rails eq "up" ? $up : $down}]
                set left [expr {$x0 + $start + 0.23}]
                set right [expr {[dict get $row _end] - 0.23}]
                on VSS
                via v1 $left $ground
                tie $channel VSS [list $left $ground]
                on VDD
                via v1 $right [expr {$ground + 2.72}]
                tie $channel VDD [list $right [expr {$ground + 2.72}]]
            }
        }
    }

    # one well over each run of pmos rows and n taps of one net, channels between them included
    on ""
    set runs {}
    foreach well [lsort -real -index 0 $wells] {
        lassign $well low high net
        if {[llength $runs] && [lindex $runs end 2] eq $net && $low - [lindex $runs end 1] < 6.0} {
            lset runs end 1 [expr {max([lindex $runs end 1], $high)}]
        } else {
            lappend runs [list $low $high $net]
        }
    }
    foreach run $runs {
        lassign $run low high
        rect nwell [expr {$x0 - 0.2}] $low [expr {$x1 + 0.2}] $high
    }
    return [dict create height $total cells $placed]
}

# a row's entries as name spec x near far gate: at an even pitch from start, or, where the
# pitch is "at", with each place given after the spec
proc row_entries {row} {
    lassign $row start pitch toward entries
    if {$pitch eq "at"} { return $entries }
    if {[string match pack:* $pitch]} {
        set gap [lindex [split $pitch :] 1]
        set placed {}
        set x $start
        foreach {name spec near far gate} $entries {
            set span [fet_span $spec]
            lappend placed $name $spec [expr {$x + $span / 2.0}] $near $far $gate
            set x [expr {$x + $span + $gap}]
        }
        return $placed
    }
    set placed {}
    set x $start
    foreach {name spec near far gate} $entries {
        lappend placed $name $spec $x $near $far $gate
        set x [expr {$x + $pitch}]
    }
    return $placed
}

# metal4 from a channel's track up to the leaf's top edge, labelled there
proc riser {name net x top} {
    tie4 $name $net $x $top 0.4
    pin_label $net m4 $x [expr {$top - 0.2}]
}

# metal4 from a channel's track down to the leaf's lower edge, labelled there
proc drop {name net x} {
    tie4 $name $net $x 0 0.4
    pin_label $net m4 $x 0.2
}

# metal4 between the tracks of one net in two channels
proc link {first second net x} {
    tie4 $first $net $x [track_y $second $net] 0.4
    tie4 $second $net $x [track_y $second $net] 0.4
}

# int1_sc: capacitor array with a ring of dummies, switches and their kit cells

proc draw_int1_sc {{spread 0.8}} {
    start int1_sc
    set ports [dict create]
    set cap [size int1.cap]
    lassign [device cap_mim_m3_1 w $cap l $cap] unit rects
    lassign [bounds [dict get $rects mimcap]] cap_left - cap_right
    lassign [bounds [dict get $rects mimcapcontact]] plate_left - plate_right
    lassign [bounds [dict get $rects via3]] contact_left
    lassign [bounds [dict get $rects metal3]] plate3_left - plate3_right

    # cs1 units p and n (a, b), cf1 units p and n (c, d), rows bottom to top; the border is dummy
    set core {
        {c d c d d c d c}
        {c d c a a d c d}
        {c d b b b b d c}
        {d c d a a c d c}
        {c d c d d c d c}
    }
    set rows [expr {[llength $core] + 2}]
    set cols [expr {[llength [lindex $core 0]] + 2}]
    set pitch_x 14.4
    set pitch_y 13.0
    set kinds {
        a {TOPP BOTP left}
        b {TOPN BOTN right}
        c {VGP OUTP left}
        d {VGN OUTN right}
    }

    # lower channel, with the ports
    set lower_nets {VSS VDD INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2D V VB RST_N
        PH1DB DNP DPPB DNN DPNB RST PH2N}
    set row_y [expr {[channel lower 1.0 0.8 $lower_nets] + 0.6}]

    # switch row: the p side mirrors the n side about the middle of the array
    set x0 [expr {$pitch_x * 0 + 30.0}]
    set middle [expr {$x0 + ($cols - 1) * $pitch_x / 2.0}]
    set row_top [expr {$row_y + 10.5}]
    set array_y [channel array [expr {$row_top + 0.6}] 0.8 {TOPP|TOPN BOTP|BOTN VGP|VGN OUTP|OUTN}]
    set y0 [expr {$array_y + 7.0}]

    set input_n [lrange [size int1.input_n] 0 2]
    set input_p [lrange [size int1.input_p] 0 2]
    set sample [lrange [size int1.sample] 0 2]
    set transfer [lrange [size int1.transfer] 0 2]
    set transfer_p [lrange [size int1.transfer_p] 0 2]
    set dac_n [lrange [size int1.dac_n] 0 2]
    set dac_p [lrange [size int1.dac_p] 0 2]
    set reset [lrange [size int1.reset] 0 2]

    foreach side {p n} sign {-1 1} toward {right left} {
        set in [expr {$side eq "p" ? "INN" : "INP"}]
        set top [expr {$side eq "p" ? "TOPP" : "TOPN"}]
        set bottom [expr {$side eq "p" ? "BOTP" : "BOTN"}]
        set vg [expr {$side eq "p" ? "VGP" : "VGN"}]
        set out [expr {$side eq "p" ? "OUTP" : "OUTN"}]
        set dn [expr {$side eq "p" ? "DNP" : "DNN"}]
        set dpb [expr {$side eq "p" ? "DPPB" : "DPNB"}]
        set suffix [expr {$side eq "p" ? "" : "n"}]
        set at [lmap offset {10 12.4 14.8 17.2 19.6 22} { expr {$middle + $sign * $offset} }]
        switch_row $row_y [list \
            input_n$suffix $input_n [lindex $at 0] [list $bottom up] [list $in down] {PH1D down} \
            top_sample$suffix $sample [lindex $at 1] [list VCMI down] [list $top up] {PH1 down} \
            top_transfer$suffix $transfer [lindex $at 2] [list $vg up] [list $top up] {PH2 down} \
            dac_n$suffix $dac_n [lindex $at 3] [list $bottom up] {VREFN down} [list $dn down] \
            reset_vg$suffix $reset [lindex $at 4] [list $vg up] {VCMI down} {RST down} \
            reset_out$suffix $reset [lindex $at 5] [list $out up] {VCMI down} {RST down} \
        ] $toward array lower
        # the transfer gate's pmos is two single fingers, so that both its terminals can leave upward
        set pat [lmap offset {26.5 29.5 32.5 35.5 38.5} { expr {$middle + $sign * $offset} }]
        switch_row $row_y [list \
            input_p$suffix $input_p [lindex $pat 0] [list $bottom up] [list $in down] {PH1DB down} \
            dac_p$suffix $dac_p [lindex $pat 1] [list $bottom up] {VREFP down} [list $dpb down] \
            dac_pb$suffix $dac_p [lindex $pat 2] [list $bottom up] {VREFP down} [list $dpb down] \
            transfer_p$suffix $transfer_p [lindex $pat 3] [list $vg up] [list $top up] {PH2N down} \
            transfer_pb$suffix $transfer_p [lindex $pat 4] [list $vg up] [list $top up] {PH2N down} \
        ] $toward array lower

        # substrate tap under the nmos switches, n tap in the well of the pmos ones
        set low [expr {min([lindex $at 0], [lindex $at end]) - 1.0}]
        set high [expr {max([lindex $at 0], [lindex $at end]) + 1.0}]
        on VSS
        tap p $low $high [expr {$row_y + 0.3}]
        set tx [expr {$middle + $sign * 10.9}]
        via v1 $tx [expr {$row_y + 0.3}]
        tie lower VSS [list $tx [expr {$row_y + 0.3}]]
        set low [expr {min([lindex $pat 0], [lindex $pat end]) - 1.3}]
        set high [expr {max([lindex $pat 0], [lindex $pat end]) + 1.3}]
        on VDD
        tap n $low $high [expr {$row_y + 0.3}]
        set tx [expr {$middle + $sign * 39.5}]
        via v1 $tx [expr {$row_y + 0.3}]
        tie lower VDD [list $tx [expr {$row_y + 0.3}]]
        on ""
        rect nwell [expr {$low - 0.3}] [expr {$row_y - 0.3}] [expr {$high + 0.3}] [expr {$row_y + 1.65 + 8.0 + 0.4}]
    }

    # kit cells in the middle: delayed phase inverse, dac decoders, reset and transfer inverses
    set cells [cell_row [expr {$middle - 7.13}] [expr {$row_y + 1.6}] {
        tap_left tapvpwrvgnd_1 x1 inv_1 x2 and2_1 x3 nand2_1 x7 inv_2 x4 and2_1 x5 nand2_1 x6 inv_1
        tap_right tapvpwrvgnd_1
    }]
    foreach {name pin net} {
        x1 A PH1D x1 Y PH1DB
        x2 A PH2D x2 B V x2 X DNP
        x3 A PH2D x3 B VB x3 Y DPPB
        x4 A PH2D x4 B VB x4 X DNN
        x5 A PH2D x5 B V x5 Y DPNB
        x6 A RST_N x6 Y RST
        x7 A PH2 x7 Y PH2N
    } {
        on $net
        tie lower $net [cell_pin $cells $name $pin]
    }
    lassign [dict get $cells tap_left] - cx cy
    on VSS
    via v1 [expr {$cx + 0.23}] $cy
    tie lower VSS [list [expr {$cx + 0.23}] $cy]
    lassign [dict get $cells tap_right] - cx cy
    on VDD
    via v1 [expr {$cx + 0.23}] [expr {$cy + 2.72}]
    tie lower VDD [list [expr {$cx + 0.23}] [expr {$cy + 2.72}]]

    # the array
    set left_edge [expr {$x0 + min($cap_left, $plate_left - 1.2)}]
    set right_edge [expr {$x0 + ($cols - 1) * $pitch_x + $plate3_right}]
    set lane_top {-3.2 0 3.2}
    set lane_bottom {-4.6 -1.6 1.6 4.6}

    # metal4 trunks beside the array: the inner three take the bottom plates, the outer two the top plates
    set trunk(left,VSS) [expr {$left_edge - 2.0}]
    set trunk(left,OUTP) [expr {$left_edge - 3.2}]
    set trunk(left,BOTP) [expr {$left_edge - 4.4}]
    set trunk(left,VGP) [expr {$left_edge - 6.2}]
    set trunk(left,TOPP) [expr {$left_edge - 8.8}]
    set trunk(right,VSS) [expr {$right_edge + 2.0}]
    set trunk(right,OUTN) [expr {$right_edge + 3.2}]
    set trunk(right,BOTN) [expr {$right_edge + 4.4}]
    set trunk(right,VGN) [expr {$right_edge + 6.2}]
    set trunk(right,TOPN) [expr {$right_edge + 8.8}]

    # the virtual grounds' lanes lie in the gaps between rows, VGP in the even gaps and VGN in the
    # odd ones, so that neither passes over the other side's plates; gap k is above row k
    set gap_lanes [dict create]

    # the driven plates' lanes run on metal1 in the same gaps, two to a gap: the outputs with the
    # virtual grounds' parity in the lower slot, Cs1's bottom plates in the upper slot of the gap
    # below their row. A unit meets its lane through a metal2 stub from its own plate border.
    set bottom_gaps [dict create]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set top_lanes [dict create]
        set bottom_lanes [dict create]
        set used_top {}
        set used_bottom {}
        for {set col 0} {$col < $cols} {incr col} {
            set x [expr {$x0 + $col * $pitch_x}]
            place $unit $x $y
            set kind dummy
            if {$row > 0 && $row < $rows - 1 && $col > 0 && $col < $cols - 1} {
                set kind [lindex $core [expr {$row - 1}] [expr {$col - 1}]]
            }
            if {$kind eq "dummy"} {
                # both plates of a dummy go to VSS through its own bottom-plate contact
                on VSS
                rect m4 [expr {$x + $plate_right}] [expr {$y - 1.0}] [expr {$x + $contact_left}] [expr {$y + 1.0}]
                set top_net ""
                set bottom_net VSS
                set side [expr {$col < $cols / 2 ? "left" : "right"}]
            } else {
                lassign [dict get $kinds $kind] top_net bottom_net side
            }
            if {$top_net in {VGP VGN}} {
                set parity [expr {$top_net eq "VGP" ? 0 : 1}]
                set gap [expr {($row - 1) % 2 == $parity ? $row - 1 : $row}]
                set gy [expr {$y0 + ($gap + 0.5) * $pitch_y}]
                set vx [expr {$x + $plate_left - 0.895}]
                on $top_net
                via v4 $vx $gy
                if {$gap == $row} {
                    rect m4 [expr {$vx - 0.59}] [expr {$y + 4.6}] [expr {$vx + 0.59}] $gy
                    rect m4 [expr {$vx - 0.59}] [expr {$y + 4.6}] [expr {$x + $plate_left + 0.3}] [expr {$y + 5.4}]
                } else {
                    rect m4 [expr {$vx - 0.59}] $gy [expr {$vx + 0.59}] [expr {$y - 4.6}]
                    rect m4 [expr {$vx - 0.59}] [expr {$y - 5.4}] [expr {$x + $plate_left + 0.3}] [expr {$y - 4.6}]
                }
                if {[dict exists $gap_lanes $gap]} {
                    lassign [dict get $gap_lanes $gap] - low high
                    dict set gap_lanes $gap [list $top_net [expr {min($low, $vx)}] [expr {max($high, $vx)}] $side]
                } else {
                    dict set gap_lanes $gap [list $top_net $vx $vx $side]
                }
            } elseif {$top_net ne ""} {
                # the via sits beside the plate, since nothing may be stacked on the cap contact
                set vx [expr {$x + $plate_left - 0.595}]
                if {![dict exists $top_lanes $top_net]} {
                    dict set top_lanes $top_net [list [lindex $lane_top [llength $used_top]] $vx $vx $side]
                    lappend used_top $top_net
                }
                lassign [dict get $top_lanes $top_net] lane low high side
                dict set top_lanes $top_net [list $lane [expr {min($low, $vx)}] [expr {max($high, $vx)}] $side]
                on $top_net
                via v4 $vx [expr {$y + $lane}]
            }
            if {$bottom_net in {OUTP OUTN BOTP BOTN}} {
                if {$bottom_net in {OUTP OUTN}} {
                    set parity [expr {$bottom_net eq "OUTP" ? 0 : 1}]
                    set gap [expr {($row - 1) % 2 == $parity ? $row - 1 : $row}]
                    set slot -0.3
                    set sx [expr {$x + $cap_right + 0.4}]
                } else {
                    set gap [expr {$row - 1}]
                    set slot 0.3
                    set sx [expr {$x + $cap_right + 0.85}]
                }
                set ly [expr {$y0 + ($gap + 0.5) * $pitch_y + $slot}]
                set inner [expr {$gap == $row ? $y + 5.2 : $y - 5.2}]
                on $bottom_net
                via v1 $sx $ly
                vwire m2 $sx $ly $inner 0.26
                via v2 $sx $inner
                set key $gap,$slot
                if {[dict exists $bottom_gaps $key]} {
                    lassign [dict get $bottom_gaps $key] other low high
                    if {$other ne $bottom_net} { error "gap $key holds $other and $bottom_net" }
                    dict set bottom_gaps $key [list $bottom_net [expr {min($low, $sx)}] [expr {max($high, $sx)}] $side]
                } else {
                    dict set bottom_gaps $key [list $bottom_net $sx $sx $side]
                }
                continue
            }
            set key $bottom_net,$side
            if {![dict exists $bottom_lanes $key]} {
                set index [lsearch $used_bottom $bottom_net]
                if {$index < 0} {
                    set index [llength $used_bottom]
                    lappend used_bottom $bottom_net
                }
                dict set bottom_lanes $key [list [lindex $lane_bottom $index] $x $x $side]
            }
            lassign [dict get $bottom_lanes $key] lane low high side
            dict set bottom_lanes $key [list $lane [expr {min($low, $x)}] [expr {max($high, $x)}] $side]
            on $bottom_net
            stack [expr {$x + $cap_right + 0.4}] [expr {$y + $lane}] 1 3
        }

        # lanes out to the trunks
        dict for {net lane} $top_lanes {
            on $net
            lassign $lane offset low high side
            set ly [expr {$y + $offset}]
            lane_to_trunk $ly $low $high $trunk($side,$net) $side
        }
        dict for {key lane} $bottom_lanes {
            lassign [split $key ,] net
            on $net
            lassign $lane offset low high side
            set ly [expr {$y + $offset}]
            set tx $trunk($side,$net)
            if {$side eq "left"} {
                hwire m1 $ly $tx [expr {$high + $cap_right + 0.6}] 0.3
            } else {
                hwire m1 $ly [expr {$low + $cap_right + 0.2}] $tx 0.3
            }
            stack $tx $ly 1 4
        }
    }

    dict for {gap lane} $gap_lanes {
        lassign $lane net low high side
        on $net
        set ly [expr {$y0 + ($gap + 0.5) * $pitch_y}]
        lane_to_trunk $ly $low $high $trunk($side,$net) $side
    }
    dict for {key lane} $bottom_gaps {
        lassign [split $key ,] gap slot
        lassign $lane net low high side
        on $net
        set ly [expr {$y0 + ($gap + 0.5) * $pitch_y + $slot}]
        set tx $trunk($side,$net)
        if {$side eq "left"} {
            hwire m1 $ly $tx [expr {$high + 0.2}] 0.3
        } else {
            hwire m1 $ly [expr {$low - 0.2}] $tx 0.3
        }
        stack $tx $ly 1 4
    }

    # trunks down to the channels; the outputs, virtual grounds and bottom plates are ports
    set array_top [expr {$y0 + ($rows - 1) * $pitch_y + 6.0}]
    foreach key [array names trunk] {
        lassign [split $key ,] side net
        on $net
        set tx $trunk($key)
        set width [expr {$net in {VGP VGN TOPP TOPN} ? 1.6 : 0.6}]
        switch $net {
            VSS {
                vwire m4 $tx [track_y lower VSS] $array_top $width
                tie4 lower VSS $tx [track_y lower VSS]
            }
            TOPP - TOPN - VGP - VGN {
                vwire m4 $tx [track_y array $net] $array_top $width
                tie4 array $net $tx [track_y array $net]
            }
            default {
                vwire m4 $tx 0 $array_top $width
                tie4 array $net $tx [track_y array $net]
                pin_label $net m4 $tx 0.2
                dict set ports $net [list m4 $tx]
            }
        }
    }

    # the virtual grounds leave at the middle, next to each other, straight down to the detector
    foreach net {VGP VGN} sign {-1 1} {
        set x [expr {$middle + $sign * $spread}]
        tie4 array $net $x 0 0.4
        pin_label $net m4 $x 0.2
        dict set ports $net [list m4 $x]
    }

    # ports leave the lower channel on metal2, left of the switches
    set x [expr {$left_edge + 1.0}]
    foreach net {VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2D V VB RST_N} {
        port_down lower $net $x
        dict set ports $net [list m2 $x]
        set x [expr {$x + 0.8}]
    }

    finish lower
    finish array
    on ""
    return [dict create ports $ports width [expr {$trunk(right,TOPN) + 2.0}] height [expr {$array_top + 1.0}]]
}

# cbsc_ramp: coarse and fine sources and sinks, each unit row common-centroid with the fine
# unit in the middle; the source rows end in a dummy at each side

proc draw_cbsc_ramp {} {
    start cbsc_ramp

    set units [size ramp.units]
    set half [expr {$units / 2}]
    set pitch 2.8
    set width [expr {($units + 3) * $pitch + 10.0}]

    set source_p {}
    set cascode_p {}
    set source_n {}
    set cascode_n {}
    set dummy_p [list - {} {} {} {}]
    foreach position [concat dummy [lrepeat $half coarse] fine [lrepeat $half coarse] dummy] {
        set index [llength $source_p]
        switch $position {
            dummy {
                lappend source_p ramp_dummy_p$index [size ramp.source_p] {VDD up} {VDD up} {VDD up}
                lappend source_n ramp_dummy_n$index [size ramp.source_n] {VSS down} {VSS down} {VSS down}
                lappend cascode_p - {} {} {} {}
                lappend cascode_n - {} {} {} {}
            }
            coarse {
                lappend source_p source_p$index [size ramp.source_p] {cp_a down} {VDD up} {VBP up}
                lappend cascode_p cascode_p$index [size ramp.cascode_p] {cp_a up} {cp_x down} {VBPC up}
                lappend cascode_n cascode_n$index [size ramp.cascode_n] {cn_x up} {cn_a down} {VBNC up}
                lappend source_n source_n$index [size ramp.source_n] {cn_a up} {VSS down} {VCMFB up}
            }
            fine {
                lappend source_p fine_source_p [size ramp.source_p] {fp_a down} {VDD up} {VBP up}
                lappend cascode_p fine_cascode_p [size ramp.cascode_p] {fp_a up} {fp_x down} {VBPC up}
                lappend cascode_n fine_cascode_n [size ramp.cascode_n] {fn_x up} {fn_a down} {VBNC up}
                lappend source_n fine_source_n [size ramp.source_n] {fn_a up} {VSS down} {VBN up}
            }
        }
    }
    # the switches sit where their stubs clear the cascode rows' ones: a fine switch shares its
    # cascode's place, and each parking switch shares a contact's place with its switch
    set switches_p [list \
        coarse_p [size ramp.coarse_p] 1.9 {cp_x up} {OUTP down} {E1B down} \
        coarse_dump_p [size ramp.coarse_p] 5.6 {cp_x up} {cp_d down} {E1 down} \
        fine_p [size ramp.fine_p] 8.4 {fp_x up} {OUTN down} {E2B down} \
        fine_dump_p [size ramp.fine_p] 11.0 {fp_x up} {fp_d down} {E2 down} \
    ]
    set switches_n [list \
        park_cp [size ramp.dump] 4.16 {cp_d up} {VSS up} {EN up} \
        park_fp [size ramp.fine_dump] 10.24 {fp_d up} {VSS up} {EN up} \
        fine_n [size ramp.fine_n] 16.115 {OUTP up} {fn_x down} {E2 up} \
        fine_dump_n [size ramp.fine_n] 18.32 {fn_d up} {fn_x down} {E2B up} \
        coarse_n [size ramp.coarse_n] 21.22 {OUTN up} {cn_x down} {E1 up} \
        coarse_dump_n [size ramp.coarse_n] 23.82 {cn_d up} {cn_x down} {E1B up} \
        park_cn [size ramp.dump] 26.5 {cn_d up} {VDD up} {EN up} \
        park_fn [size ramp.fine_dump] 29.0 {fn_d up} {VDD up} {EN up} \
    ]

    set stack [build 0 $width [list \
        {chan bottom {VSS}} \
        {tap p VSS down} \
        [list row 1.5 $pitch right $source_n] \
        {chan sink {cn_a fn_a VCMFB VBN}} \
        [list row 1.5 $pitch right $cascode_n] \
        {chan sink_cascode {cn_x fn_x VBNC}} \
        [list row 0 at right $switches_n] \
        {tap p VSS up} \
        {chan middle {OUTP OUTN cp_d fp_d cn_d fn_d VSS VDD E1 E1B E2 E2B EN} 1.0} \
        {tap n VDD down} \
        [list row 0 at right $switches_p] \
        {chan source_cascode {cp_x fp_x}} \
        [list row 1.5 $pitch right $cascode_p] \
        {chan source {cp_a fp_a VBPC}} \
        [list row 1.5 $pitch right $source_p] \
        {tap n VDD up} \
        {chan top {VDD VBP}} \
    ]]
    set height [expr {[dict get $stack height] + 0.5}]

    # supplies between channels, then the ports up to the top edge; the ramp controls end at the
    # right edge, level with the sequencer's tracks of the same nets
    set x [expr {($units + 2) * $pitch + 1.0}]
    link middle bottom VSS $x
    link middle top VDD [expr {$x + 0.8}]
    set x [expr {$x + 2.0}]
    set ports [dict create]
    foreach {channel net} {
        middle OUTP top VDD top VBP source VBPC sink_cascode VBNC sink VCMFB sink VBN bottom VSS middle OUTN
    } {
        riser $channel $net $x $height
        dict set ports $net $x
        set x [expr {$x + 0.8}]
    }
    set sides [dict create]
    foreach net {E1 E1B E2 E2B EN} {
        reach middle $net [expr {$width - 0.3}]
        dict set sides $net [track_y middle $net]
        pin_label $net m3 [expr {$width - 0.2}] [track_y middle $net]
    }
    set bias [dict create VBP [track_y top VBP] VBPC [track_y source VBPC]]
    foreach channel {bottom sink sink_cascode middle source_cascode source top} { finish $channel }
    on ""
    return [dict create ports $ports sides $sides bias $bias width $width height $height]
}

# cbsc_preset: outp to vrefn, outn to vrefp while p is high

proc draw_cbsc_preset {} {
    start cbsc_preset

    set units {}
    for {set unit 0} {$unit < [size preset.p_units]} {incr unit} {
        lappend units preset_p$unit [size preset.p] {OUTN down} {VREFP down} {PB down}
    }
    set width 14.0
    set stack [build 0 $width [list \
        {chan low {P VSS VREFN}} \
        {tap p VSS down} \
        [list row 1.5 2.4 right [list preset_n [size preset.n] {OUTP up} {VREFN down} {P down}]] \
        {chan middle {OUTP OUTN PB VREFP}} \
        {tap n VDD up} \
        [list row 1.5 2.4 right $units] \
        {tap n VDD up} \
        {chan top {VDD}} \
    ]]
    set height [expr {[dict get $stack height] + 0.5}]
    set ports [dict create]
    set x 5.5
    foreach {channel net} {middle OUTP top VDD middle VREFP low VSS low VREFN middle OUTN} {
        riser $channel $net $x $height
        dict set ports $net $x
        set x [expr {$x + 0.8}]
    }

    # the pulse and its inverse come from the sequencer below
    set drops [dict create]
    foreach {channel net} {low P middle PB} {
        drop $channel $net $x
        dict set drops $net $x
        set x [expr {$x + 0.8}]
    }
    foreach channel {low middle top} { finish $channel }
    on ""
    return [dict create ports $ports drops $drops width $width height $height]
}

# a MIM capacitor centred at x y; returns where its plates can be met on metal4: the top
# plate's span and upper edge, and the bottom plate's contact strip and its upper end
proc mim {name side x y} {
    lassign [device cap_mim_m3_1 w $side l $side] cell rects
    place $cell $x $y
    identify $name
    lassign [bounds [dict get $rects mimcapcontact]] left - right top
    lassign [bounds [dict get $rects via3]] contact_left - contact_right contact_top
    return [dict create top_left [expr {$x + $left}] top_right [expr {$x + $right}] top_y [expr {$y + $top + 0.005}] \
        bottom_x [expr {$x + ($contact_left + $contact_right) / 2.0}] bottom_y [expr {$y + $contact_top + 0.08}] \
        right [expr {$x + [lindex [bounds [dict get $rects metal3]] 2]}]]
}

# cbsc_cmr: switched-capacitor restore of the nmos ramp bias

proc draw_cbsc_cmr {} {
    start cbsc_cmr

    # capacitors below the stack; their plates rise to the middle channel on metal4
    set sense [size cmr.sense_cap]
    set hold [size cmr.hold_cap]
    set hold_cap [mim hold_cap $hold [expr {1.5 + $hold / 2.0}] [expr {1.0 + $hold / 2.0}]]
    set x [expr {[dict get $hold_cap right] + 3.0 + $sense / 2.0}]
    set side_p [mim sense_cap_p $sense $x [expr {1.0 + $hold - $sense / 2.0}]]
    set x [expr {[dict get $side_p right] + 3.0 + $sense / 2.0}]
    set side_n [mim sense_cap_n $sense $x [expr {1.0 + $hold - $sense / 2.0}]]
    set width [expr {[dict get $side_n right] + 1.0}]

    set switch_n [size cmr.switch_n]
    set switch_p [size cmr.switch_p]
    set stack [build 0 $width [list \
        {chan bottom {VSS VDD PHTB}} \
        {tap p VSS down} \
        [list cells 13.0 {left tapvpwrvgnd_1 x1 nor2_1 x2 inv_1 x3 inv_1 x4 inv_1 x5 inv_1 right tapvpwrvgnd_1} \
            {x1 A P up x1 B PHTB down x1 Y SENSEB up x2 A SENSEB up x2 Y SENSE up x3 A RST_N up x3 Y RST up
             x4 A P up x4 Y PN up x5 A PHTB down x5 Y PHT up} down] \
        {chan low {P SENSEB SENSE RST_N RST PHTB PN PHT}} \
        [list row 1.5 2.4 right [list \
            sense_n $switch_n {SIDEP up} {OUTP up} {SENSE down} \
            sense_nn $switch_n {SIDEN up} {OUTN up} {SENSE down} \
            sample $switch_n {SUM up} {VBNREF up} {P down} \
            share $switch_n {SUM up} {VCMFB up} {PHTB down} \
            hold $switch_n {VCMFB up} {VBNREF up} {RST down} \
        ]] \
        {tap p VSS up right} \
        {chan middle {OUTP OUTN SIDEP SIDEN SUM VBNREF VCMFB SENSEB PN PHT RST_N VDD VSS}} \
        {tap n VDD down} \
        [list row 14.0 2.4 right [list \
            sense_p $switch_p {SIDEP down} {OUTP down} {SENSEB down} \
            sense_pn $switch_p {SIDEN down} {OUTN down} {SENSEB down} \
            sample_p $switch_p {SUM down} {VBNREF down} {PN down} \
            share_p $switch_p {SUM down} {VCMFB down} {PHT down} \
            hold_p $switch_p {VCMFB down} {VBNREF down} {RST_N down} \
        ]] \
        {chan top {VDD}} \
    ] [expr {$hold + 3.0}]]
    set height [expr {[dict get $stack height] + 0.5}]

    tie4 middle VCMFB [expr {[dict get $hold_cap top_left] + 12.0}] [dict get $hold_cap top_y] 0.4
    tie4 middle VSS [dict get $hold_cap bottom_x] [dict get $hold_cap bottom_y] 0.4
    tie4 middle SUM [expr {[dict get $side_p top_left] + 0.5}] [dict get $side_p top_y] 0.4
    tie4 middle SIDEP [dict get $side_p bottom_x] [dict get $side_p bottom_y] 0.4
    tie4 middle SUM [expr {[dict get $side_n top_left] + 0.5}] [dict get $side_n top_y] 0.4
    tie4 middle SIDEN [dict get $side_n bottom_x] [dict get $side_n bottom_y] 0.4

    # supplies and nets that two channels carry
    set x 8.2
    foreach {first second net} {middle bottom VSS middle bottom VDD middle top VDD low bottom PHTB middle low SENSEB} {
        link $first $second $net $x
        set x [expr {$x + 0.8}]
    }

    # the pmos gates' links pass right of the hold capacitor's top-plate riser
    set x 14.0
    foreach net {PN PHT RST_N} {
        link middle low $net $x
        set x [expr {$x + 0.8}]
    }
    set ports [dict create]
    set x 1.0
    foreach {channel net} {
        middle OUTP top VDD bottom VSS middle VBNREF middle VCMFB bottom PHTB low P low RST_N middle OUTN
    } {
        riser $channel $net $x $height
        dict set ports $net $x
        set x [expr {$x + 0.8}]
    }
    foreach channel {bottom low middle top} { finish $channel }
    on ""
    return [dict create ports $ports width $width height $height]
}

# a high-resistance poly resistor of equal upright segments in series, its top heads level
# with top and its segments pitch apart from x; every segment is drawn into the current cell,
# because Magic's GDS output drops the RPM layer of a subcell under parent paint. Returns the
# via1 places of the two ends, both on top heads when the count is even.
proc resistor {name model length segments x top pitch ends} {
    set piece [expr {$length / double($segments)}]
    lassign [device $model l [grid $piece] guard 0] cell rects
    set heads [lsort -real -index 1 [dict get $rects xpolycontact]]
    set head [expr {([lindex $heads end 1] + [lindex $heads end 3]) / 2.0}]
    set y [expr {$top - $head}]
    set points {}
    for {set index 0} {$index < $segments} {incr index} {
        set sx [expr {$x + $index * $pitch}]
        place $cell $sx $y
        identify ${name}_$index
        flatten -doinplace ${name}_$index
        lappend points [list $sx [expr {$y + $head}]] [list $sx [expr {$y - $head}]]
    }

    # joins alternate between the lower and the upper heads
    for {set index 0} {$index < $segments - 1} {incr index} {
        on ${name}_n$index
        set end [expr {$index % 2 == 0 ? $y - $head : $y + $head}]
        hwire m1 $end [expr {$x + $index * $pitch - 0.15}] [expr {$x + ($index + 1) * $pitch + 0.15}] 0.3
    }
    lassign $ends first last
    set start [lindex $points 0]
    set finish [lindex $points [expr {2 * ($segments - 1) + ($segments % 2 == 0 ? 0 : 1)}]]
    on $first
    via v1 {*}$start
    on $last
    via v1 {*}$finish
    return [list $start $finish]
}

# cbsc_seq: the sequencer's kit cells in one row; the control outputs leave on the channel above,
# which the ramp's switches, the detector and the preset meet, and the delays lie below

proc draw_cbsc_seq {} {
    start cbsc_seq

    # cell, then each pin's net and the way it leaves; where two pins share a column, the upper
    # one leaves upward
    set logic {
        xen1 inv_2 {A en_n down Y EN up}
        xcoarse1 buf_4 {A e1_int up X E1 up}
        xcoarse2 inv_4 {A e1_int both Y E1B up}
        xran1 nand2_1 {A E1B up B ran_n down Y ran down}
        xfine2 inv_2 {A e2_int up Y E2B up}
        xfine1 buf_2 {A e2_int up X E2 up}
        xfine0 nor2_1 {A e2_n down B e1_int down Y e2_int up}
        xcoarse nor3_1 {A win_n down B cross down C DET down Y e1_int up}
        xdetb inv_1 {A DET both Y det_n down}
        xcrosss nand3_1 {A act down B act_d down C DET up Y cross_set_n down}
        xen nand2_1 {A act down B s_n up Y en_n down}
        xfine nand4_1 {A cross down B ran down C done_n down D done_set_n up Y e2_n down}
        xdones a31oi_1 {A1 arm down A2 det_n down A3 act down B1 stop down Y done_set_n up}
        xdone1 nand2_2 {A done_set_n up B done_n down Y done down}
        xdone2 nand2_1 {A act down B done down Y done_n down}
        xcross1 nand2_2 {A cross_set_n down B cross_n down Y cross down}
        xcross2 nand2_1 {A act down B cross down Y cross_n down}
        xran2 nand2_1 {A act down B ran down Y ran_n down}
        xstop a21oi_1 {A1 cross down A2 ran_n down B1 done down Y s_n up}
        xstop1 inv_2 {A s_n up Y S down}
        xstop2 buf_2 {A s_n up X SB down}
        xarm1 inv_1 {A arm_rc down Y arm_n down}
        xarm2 inv_1 {A arm_n down Y arm down}
        xwin nand3_1 {A act down B act_d down C s_n up Y win_n down}
        xlim1 inv_1 {A lim_rc down Y lim_n down}
        xlim2 nor2_1 {A lim_n down B cross down Y stop up}
        xact nand2_1 {A PHT down B RST_N down Y act_n down}
        xactb inv_2 {A act_n down Y act down}
        xdly1 inv_1 {A dly down Y dly_n down}
        xdly2 inv_1 {A dly_n down Y act_d down}
        xeq1 inv_1 {A eq_rc down Y eq_rc_n down}
        xeq2 inv_1 {A eq_rc_n down Y act_e down}
        xeq nand2_1 {A act down B act_e down Y EQ up}
        xpre nor2_1 {A act_n down B act_d down Y p_int up}
        xpre1 buf_2 {A p_int up X P up}
        xpre2 inv_2 {A p_int up Y PB up}
    }
    set cells {}
    set pins {}
    foreach {name cell routes} $logic {
        lappend cells $name $cell
        foreach {pin net way} $routes { lappend pins $name $pin $net $way }
    }
    set tapped [with_taps $cells]
    set start 5.5
    set row_end $start
    foreach {name cell} $tapped {
        set row_end [expr {$row_end + [dict get [cell_pins sky130_fd_sc_hd__$cell] _width]}]
    }
    set width [expr {$row_end + 1.0}]

    # the delays' resistors and capacitors in a band under the low channel
    set band [expr {[size seq.limit_c] + 3.0}]
    set low_nets {VSS lim_rc arm_rc cross dly eq_rc act act_d act_n VDD PHT RST_N S SB en_n
        ran_n ran e2_n e1_int win_n DET cross_set_n det_n done_n done arm stop cross_n arm_n
        lim_n dly_n eq_rc_n act_e}
    set high_nets {done_set_n s_n e1_int|stop e2_int|p_int E1 E1B E2 E2B EN DET EQ P PB}
    set stack [build 0 $width [list \
        [list chan low $low_nets] \
        [list cells $start $tapped $pins down] \
        [list chan high $high_nets 1.0] \
    ] $band]
    set height [expr {[dict get $stack height] + 0.3}]
    set top [expr {$band - 0.6}]

    # the limit's ramp unit at the band's start, in its own well; its gates take VBP and VBPC from
    # a short channel under it, whose tracks end at the left edge, and lim_a joins there too
    set unit_y [expr {$top - 5.0}]
    set source [size ramp.source_p]
    set cascode [size ramp.cascode_p]
    channel unit [expr {$unit_y - [lindex $source 1] / 2.0 - 4.0}] 0.8 {lim_a VBP VBPC}
    set x [expr {0.7 + [fet_span $source] / 2.0}]
    row_fet limit_source $source $x $unit_y right {lim_a down} {VDD up} {VBP down} low unit
    set x [expr {$x + 2.8}]
    row_fet limit_cascode $cascode $x $unit_y right {lim_rc up} {lim_a down} {VBPC down} low unit
    set well_right [expr {$x + [fet_span $cascode] / 2.0 + 0.5}]
    on VDD
    tap n 0.5 [expr {$well_right - 0.3}] [expr {$top - 0.8}]
    via v1 0.9 [expr {$top - 0.8}]
    tie low VDD [list 0.9 [expr {$top - 0.8}]]
    on ""
    rect nwell 0.2 [expr {$unit_y - [lindex $source 1] / 2.0 - 0.4}] $well_right [expr {$top - 0.2}]
    set sides [dict create]
    foreach net {VBP VBPC} {
        reach unit $net 0.3
        dict set sides $net [track_y unit $net]
        pin_label $net m3 0.2 [track_y unit $net]
    }

    # the nmos that empties the limit's capacitor between phases and sinks the unit meanwhile
    set x [expr {$well_right + 2.2}]
    row_fet limit_reset [size seq.limit_reset] $x [expr {$top - 2.2}] right {lim_rc up} {VSS up} {act_n up} low low
    on VSS
    tap p [expr {$x - 1.6}] [expr {$x + 0.8}] [expr {$top - 5.0}]
    via v1 [expr {$x - 1.2}] [expr {$top - 5.0}]
    tie low VSS [list [expr {$x - 1.2}] [expr {$top - 5.0}]]
    set x [expr {$x + 2.5}]

    # the limit's capacitor, its top plate lim_rc and its bottom plate VSS
    set side [size seq.limit_c]
    set cap [mim limit_c $side [expr {$x + $side / 2.0}] [expr {$band - 1.0 - $side / 2.0}]]
    tie4 low lim_rc [expr {[dict get $cap top_left] + 1.0}] [dict get $cap top_y] 0.4
    tie4 low VSS [dict get $cap bottom_x] [dict get $cap bottom_y] 0.4

    # each delay's resistor lies under its capacitor, whose bottom plate is VSS; the delays start
    # 33 um in, where their resistors' stubs clear the stubs that come down from the row
    set x [expr {max([dict get $cap right] + 2.5, 33.0)}]
    # the equaliser's resistor stands 0.8 um left of its capacitor's middle, to clear the stub of xeq1
    foreach {name node from shift} {arm arm_rc cross 0 preset dly act 0 equaliser eq_rc act -0.8} {
        set side [size seq.${name}_c]
        set cap [mim ${name}_c $side [expr {$x + $side / 2.0}] [expr {$band - 1.0 - $side / 2.0}]]
        tie4 low $node [expr {[dict get $cap top_left] + 1.0}] [dict get $cap top_y] 0.4
        tie4 low VSS [dict get $cap bottom_x] [dict get $cap bottom_y] 0.4
        lassign [size seq.${name}_r] model length segments
        set rx [expr {$x + $side / 2.0 - ($segments - 1) * 0.8 + $shift}]
        lassign [resistor ${name}_r $model $length $segments $rx $top 1.6 [list $from $node]] first last
        tie low $from $first
        tie low $node $last
        set x [expr {[dict get $cap right] + 2.5}]
    }
    set width [expr {max($width, $x)}]

    # the limit's stop leaves xlim2 upward, and the done-set gate takes it from below
    link high low stop [expr {[lindex [dict get [dict get $stack cells] xlim2] 1] + 1.0}]

    # ports: supplies, phase, reset and the stop outputs rise at the left, past the row's start;
    # the controls are met on their own tracks
    set ports [dict create]
    set x 0.6
    foreach net {VDD VSS PHT RST_N S SB} {
        riser low $net $x $height
        dict set ports $net $x
        set x [expr {$x + 0.8}]
    }
    set tracks [dict create]
    foreach net {E1 E1B E2 E2B EN DET EQ P PB} {
        if {$net in {E1 E1B E2 E2B EN}} { reach high $net 0.3 }
        dict set tracks $net [track_y high $net]
        pin_label $net m3 [lindex [dict get $::span(high) $net] 0] [track_y high $net]
    }
    foreach channel {unit low high} { finish $channel }
    dict for {net range} $::span(high) {
        if {[dict exists $tracks $net]} { dict set tracks $net [list [track_y high $net] {*}$range] }
    }
    on ""
    return [dict create ports $ports tracks $tracks sides $sides width $width height $height]
}
# cbsc_det_chop: kit cells and the chopper at the foot, next to the sequencer; above them the
# third, second and bias stages, the second stage's pair in its own well, the interdigitated
# input pair and the tail of unit fingers at the top

proc draw_cbsc_det_chop {} {
    start cbsc_det_chop

    # input pair A BB AA BB ... AA BB A: each two-finger unit shares its drain strip between
    # fingers of one side, as the schematic's nf=10 devices do, and the end units of A keep both
    # centroids in the middle. The end units are two half-width fingers rather than one, because
    # a lone finger's drain strip would give A1 a fifth more junction than B1. Drains and sources
    # leave upward, where metal1 covers each strip only at its upper end, and the gates leave
    # downward from their own pads.
    lassign [size det.pair] model w l - cover
    set single [list $model [expr {$w / 2.0}] $l 2 $cover]
    set double [list $model $w $l 2 $cover]
    set pattern [list a1]
    for {set index 1} {$index < [size det.pair_units] / 2} {incr index} { lappend pattern b2 a2 }
    lappend pattern b2 a1
    set pair {}
    set index 0
    set x 1.5
    foreach unit $pattern {
        set gate [expr {[string index $unit 0] eq "a" ? "GA" : "GB"}]
        set drain [expr {$gate eq "GA" ? "A1" : "B1"}]
        set spec [expr {[string index $unit 1] eq "1" ? $single : $double}]
        set span [fet_span $spec]
        lappend pair pair_$unit$index $spec [expr {$x + $span / 2.0}] {S up} [list $drain up] [list $gate down pad]
        set x [expr {$x + $span + 0.37}]
        incr index
    }
    set pair_end $x

    # tail and second-stage tail of unit fingers, with the bias mirror's own finger among them
    lassign [size det.tail] model w l
    set fingers [size det.tail_units]
    set half [expr {$fingers / 4}]
    set tail_a [list tail_a [list $model $w $l [expr {$fingers / 2}]] {S down} {VDD up} {PB down}]
    set tail_b [list \
        tail_b [list $model $w $l $half] {S down} {VDD up} {PB down} \
        bias_p [size det.mirror] {PB down} {VDD up} {PB down} \
        tail_c [list $model $w $l [expr {$fingers / 2 - $half}]] {S down} {VDD up} {PB down}]
    set tail_2 [list tail_2 [list $model $w $l [size det.tail2_units]] {S2 down} {VDD up} {PB down}]
    set span [fet_span [list $model $w $l [expr {$fingers / 2}]]]

    # bias reference around its mirror, fingers of one size, then the second stage's nmos
    lassign [size det.bias] model w l
    set units [size det.bias_units]
    set bias [list \
        bias_ref_a [list $model $w $l [expr {$units / 2}]] {IBIAS up} {VSS down} {IBIAS up} \
        bias_mirror [list $model $w $l [size det.bias_mirror_units]] {PB up} {VSS down} {IBIAS up} \
        bias_ref_b [list $model $w $l [expr {$units / 2}]] {IBIAS up} {VSS down} {IBIAS up} \
        second_m [size det.second_n] {M up} {VSS down} {M up} \
        second_x [size det.second_n] {X up} {VSS down} {M up} \
        clamp [size det.clamp] {X up} {VSS down} {GCM down} \
        third_n [size det.third_n] {Y down} {VSS down} {X up} \
    ]

    set width [expr {max($span + 6.0, $pair_end + 2.0)}]

    # the third stage's pmos stands over its nmos, which sits next to the second stage's mirror
    set third_x [expr {[lindex [row_entries [list 1.0 pack:1.4 right $bias]] end-3] + 0.6}]

    # chopper and equaliser switches in the pair's row, right of its well, so that the gates and
    # the virtual grounds stay in the channel under the pair
    set x [expr {$width + 2.5}]
    foreach {name gate in via} {
        chop_sa GA INP GS chop_xa GA INN GX equalise_a GA VCMI GCM
        equalise_b GB VCMI GCM chop_xb GB INP GX chop_sb GB INN GS
    } {
        set spec [size [expr {[string match equalise* $name] ? "det.equalise" : "det.chop"}]]
        lappend pair $name $spec $x [list $gate down] [list $in down] [list $via up]
        set x [expr {$x + 2.4}]
    }
    set switches_end $x
    set stack [build 0 $width [list \
        {chan c0 {VSS EQ OUT CHOP CHOPB GCM GX VDD}} \
        [list cells 1.0 {left tapvpwrvgnd_1 xout xnor2_2 xeqb inv_1 xgs nor3_2 xgx nor3_2 xgcm nor3_1 right tapvpwrvgnd_1} {
            xout A Y up xout B CHOPB down xout Y OUT down
            xeqb A EQ down xeqb Y EQB up
            xgs A EQ down xgs B CHOP down xgs C GCM down xgs Y GS up
            xgx A EQ down xgx B CHOPB down xgx C GCM down xgx Y GX up
            xgcm A EQB up xgcm B GS up xgcm C GX down xgcm Y GCM up
        } down] \
        {chan c1 {EQB Y GS GX GCM VSS}} \
        [list row $third_x 2.4 right [list third_p [size det.third_p] {Y up} {VDD up} {X up}]] \
        {tap n VDD up} \
        {chan c3 {VDD VSS Y X GCM}} \
        [list row 1.0 pack:1.4 right $bias] \
        {tap p VSS up} \
        {chan c4 {VSS IBIAS PB M X}} \
        [list row 0 at right [list \
            second_a [size det.second_p] 16.0 {M down} {S2 up} {A1 up} \
            second_b [size det.second_p] 20.0 {X down} {S2 up} {B1 up} \
        ] S2] \
        {tap n S2 up} \
        {chan c5 {S2 A1 B1 VDD GA GB INP INN VCMI VSS}} \
        {tap n VDD down} \
        [list row 0 at right $pair] \
        {tap n VDD up} \
        {chan c6 {A1 B1 S PB S2 VDD GS GX GCM}} \
        [list row 1.0 pack:1.4 right $tail_a] \
        {tap n VDD up} \
        {chan c7 {VDD S PB}} \
        [list row 1.0 pack:1.4 right $tail_b] \
        {chan c8 {VDD PB S2}} \
        [list row 1.0 pack:1.4 right $tail_2] \
        {tap n VDD up} \
        {chan c9 {VDD}} \
    ]]
    set height [expr {[dict get $stack height] + 0.5}]

    # substrate tap under the switches
    on VSS
    lassign $::placed_at(chop_sa) - middle
    set ty [expr {$middle - 3.2}]
    tap p [expr {$width + 0.6}] [expr {$switches_end - 0.4}] $ty
    via v1 [expr {$width + 0.9}] $ty
    tie c5 VSS [list [expr {$width + 0.9}] $ty]

    # first-stage loads, upright beside the second stage and clear of its well
    lassign [size det.load] model length
    set rx [expr {$width + 1.6}]
    set ry [expr {([track_y c4 VSS] + [track_y c5 A1]) / 2.0}]
    foreach net {A1 B1} {
        lassign [resistor load_$net $model $length 1 $rx [expr {[track_y c5 A1] - 1.0}] 1.6 [list $net VSS]] first last
        tie c5 $net $first
        tie c4 VSS $last
        set rx [expr {$rx + 1.6}]
    }

    # the third stage's input, kept next to the second stage
    link c3 c4 X [expr {$third_x + 1.3}]

    # nets that two channels carry
    set x [expr {$width - 1.2}]
    foreach {first second net} {
        c6 c5 A1 c6 c5 B1 c1 c0 GCM c1 c0 GX c1 c3 Y
        c4 c6 PB c6 c7 PB c7 c8 PB c6 c7 S c5 c8 S2
        c0 c1 VSS c1 c3 VSS c3 c4 VSS c3 c5 VDD c5 c6 VDD c6 c7 VDD c7 c8 VDD c8 c9 VDD c0 c3 VDD
        c4 c5 VSS c1 c6 GS c1 c6 GX c1 c6 GCM c1 c3 GCM
    } {
        link $first $second $net $x
        set x [expr {$x - 0.8}]
    }

    # ports: the supplies, inputs, bias and chop state rise past the loads; the decision and the
    # equaliser window leave downward to the sequencer
    set ports [dict create]
    set x [expr {$rx + 1.0}]
    foreach {channel net} {c9 VDD c5 INP c0 VSS c5 INN c5 VCMI c4 IBIAS c0 CHOP c0 CHOPB} {
        riser $channel $net $x $height
        dict set ports $net $x
        set x [expr {$x + 0.8}]
    }
    set drops [dict create]
    foreach net {OUT EQ} {
        lassign [dict get $::span(c0) $net] low high
        set at [expr {$net eq "OUT" ? $low : $high}]
        drop c0 $net $at
        dict set drops $net $at
    }
    foreach channel {c0 c1 c3 c4 c5 c6 c7 c8 c9} { finish $channel }
    on ""
    return [dict create ports $ports drops $drops width [expr {$x + 0.5}] height $height]
}
# cbsc_int1: the sequencer in the middle of the core, with the ramp's switches on its left, the
# detector's foot and the preset on top of its control tracks and the restore on its right;
# int1_sc above one joining channel

# metal4 from a leaf's port at x y down or up to a sequencer track, which is stretched to reach it
proc meet {net x y track} {
    on $net
    lassign $track ty low high
    vwire m4 $x $ty $y 0.4
    via v3 $x $ty
    rect m3 [expr {$x - 0.3}] [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
    if {$x > $high} { hwire m3 $ty [expr {$high - 0.3}] [expr {$x + 0.3}] 0.4 }
    if {$x < $low} { hwire m3 $ty [expr {$x - 0.3}] [expr {$low + 0.3}] 0.4 }
}

proc draw_cbsc_int1 {} {
    set ramp [draw_cbsc_ramp]
    set seq [draw_cbsc_seq]
    set det [draw_cbsc_det_chop]
    set preset [draw_cbsc_preset]
    set cmr [draw_cbsc_cmr]
    set spread [expr {([dict get $det ports INN] - [dict get $det ports INP]) / 2.0}]
    set upper [draw_int1_sc $spread]

    start cbsc_int1

    # core placement
    set seq_x [expr {[dict get $ramp width] + 1.0}]
    place cbsc_seq $seq_x 0
    identify xseq
    set ramp_y [expr {[lindex [dict get $seq tracks E1] 0] - [dict get $ramp sides E1]}]
    place cbsc_ramp 0 $ramp_y
    identify xramp
    set det_x [expr {$seq_x + 6.0}]
    set det_y [expr {[dict get $seq height] + 0.5}]
    place cbsc_det_chop $det_x $det_y
    identify xdet
    set preset_x [expr {$det_x + [dict get $det width] + 1.0}]
    place cbsc_preset $preset_x $det_y
    identify xpreset
    set cmr_x [expr {max($seq_x + [dict get $seq width] + 1.5, $preset_x + [dict get $preset width] + 1.0)}]
    set p_track [dict get $seq tracks P]
    set cmr_y [expr {[lindex $p_track 0] - 1.0 - [dict get $cmr height]}]
    place cbsc_cmr $cmr_x $cmr_y
    identify xcmr

    # sequencer tracks in the top cell's coordinates
    set tracks [dict create]
    dict for {net track} [dict get $seq tracks] {
        lassign $track ty low high
        dict set tracks $net [list $ty [expr {$seq_x + $low}] [expr {$seq_x + $high}]]
    }

    # ramp controls straight across to the sequencer
    dict for {net ty} [dict get $ramp sides] {
        on $net
        hwire m3 [expr {$ramp_y + $ty}] [expr {[dict get $ramp width] - 0.2}] [expr {$seq_x + 0.4}] 0.4
    }

    # the sequencer's limit unit takes its gate biases from the ramp's tracks, stretched to the
    # ramp's right edge and brought down beside it on metal4, 2.4 um clear of the OUTN riser, since
    # a drop next to the riser couples OUTN onto VBP
    set x [expr {[dict get $ramp width] - 0.6}]
    foreach net {VBP VBPC} {
        on $net
        set ty [expr {$ramp_y + [dict get $ramp bias $net]}]
        set sy [dict get $seq sides $net]
        hwire m3 $ty [expr {[dict get $ramp ports $net] - 0.3}] [expr {$x + 0.3}] 0.4
        via v3 $x $ty
        vwire m4 $x $sy $ty 0.4
        via v3 $x $sy
        hwire m3 $sy [expr {$x - 0.3}] [expr {$seq_x + 0.5}] 0.4
        set x [expr {$x + 0.8}]
    }

    # detector decision and equaliser window, preset pulses, and the restore's pulse input
    foreach {port net} {OUT DET EQ EQ} {
        meet $net [expr {$det_x + [dict get $det drops $port]}] $det_y [dict get $tracks $net]
    }
    foreach net {P PB} {
        meet $net [expr {$preset_x + [dict get $preset drops $net]}] $det_y [dict get $tracks $net]
    }
    meet P [expr {$cmr_x + [dict get $cmr ports P]}] [expr {$cmr_y + [dict get $cmr height]}] [dict get $tracks P]

    # joining channel over the core, with the chop flip-flop under it
    set tops [list [expr {$ramp_y + [dict get $ramp height]}] [expr {$det_y + [dict get $det height]}] \
        [expr {$det_y + [dict get $preset height]}] [expr {$cmr_y + [dict get $cmr height]}]]
    set ff_y [expr {[tcl::mathfunc::max {*}$tops] + 1.0}]
    set join_y [expr {$ff_y + 4.0}]
    set nets {OUTP VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
        S SB CHOP CHOPB VBP VBPC VBN VBNC IBIAS VCMFB VBNREF OUTN}
    set top_y [channel join $join_y 0.8 $nets]

    # the flip-flop's own metal1 leaves room for a pin's via only at these places, with the via's
    # metal1 stretched sideways; RESET_B has its contact already
    set ff [cell_row $preset_x $ff_y {chop_tap_left tapvpwrvgnd_1 xchop dfrbp_1 chop_tap_right tapvpwrvgnd_1}]
    set fx [lindex [dict get $ff xchop] 1]
    foreach {net px py contact} {PH1 0.24 1.53 1 CHOPB 1.61 1.53 1 RST_N 7.49 0.85 0 CHOP 8.84 1.18 1 CHOPB 10.34 1.19 1} {
        on $net
        set x [expr {$fx + $px}]
        set y [expr {$ff_y + $py}]
        if {$contact} {
            square $x $y 0.085
            paint mcon
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
        }
        square $x $y 0.13
        paint via1
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        tie join $net [list $x $y]
    }
    on VSS
    via v1 [expr {$preset_x + 0.23}] $ff_y
    tie join VSS [list [expr {$preset_x + 0.23}] $ff_y]
    on VDD
    lassign [dict get $ff chop_tap_right] - cx cy
    via v1 [expr {$cx + 0.23}] [expr {$cy + 2.72}]
    tie join VDD [list [expr {$cx + 0.23}] [expr {$cy + 2.72}]]
    on ""
    rect nwell [expr {$preset_x - 0.2}] [expr {$ff_y + 1.305}] [expr {[dict get $ff _end] + 0.2}] [expr {$ff_y + 2.91}]

    # leaf ports up to the joining channel; leaf port -> net of the level above, where they differ
    set renamed {
        cbsc_det_chop {INP VGP INN VGN}
        cbsc_cmr {PHTB PH2B}
        cbsc_seq {PHT PH2D}
    }
    foreach {leaf shape x y} [list cbsc_ramp $ramp 0 $ramp_y cbsc_seq $seq $seq_x 0 cbsc_det_chop $det $det_x $det_y \
            cbsc_preset $preset $preset_x $det_y cbsc_cmr $cmr $cmr_x $cmr_y] {
        set edge [expr {$y + [dict get $shape height]}]
        dict for {port px} [dict get $shape ports] {
            set net $port
            if {[dict exists $renamed $leaf $port]} { set net [dict get $renamed $leaf $port] }
            if {$net in {VGP VGN}} { set ground($net) [list [expr {$x + $px}] $edge]; continue }
            if {$leaf eq "cbsc_cmr" && $net eq "P"} { continue }
            tie4 join $net [expr {$x + $px}] $edge 0.4
        }
    }

    # int1_sc over the channel, placed so that its virtual grounds fall straight onto the detector's inputs
    set ux [expr {[lindex $ground(VGP) 0] - [lindex [dict get $upper ports VGP] 1]}]
    set uy [expr {$top_y + 1.0}]
    place int1_sc $ux $uy
    identify xsc
    dict for {net port} [dict get $upper ports] {
        lassign $port layer px
        if {$net in {BOTP BOTN}} { continue }
        if {$net in {VGP VGN}} {
            on $net
            vwire m4 [expr {$ux + $px}] [lindex $ground($net) 1] [expr {$uy + 0.4}] 0.4
        } elseif {$layer eq "m4"} {
            tie4 join $net [expr {$ux + $px}] $uy
        } else {
            on $net
            vwire m2 [expr {$ux + $px}] $uy [track_y join $net] 0.26
            via v2 [expr {$ux + $px}] [track_y join $net]
            reach join $net [expr {$ux + $px}]
        }
    }
    finish join

    # ports on their tracks; the nets the testbenches probe are named too
    set ports {VDD VSS INP INN VREFP VREFN VCMI PH1 PH1D PH2 PH2B PH2D V VB RST_N
        VBP VBPC VBN VBNC VBNREF IBIAS OUTP OUTN S SB}
    dict for {net range} $::span(join) {
        pin_label $net m3 [lindex $range 0] [track_y join $net] [expr {$net in $ports}]
    }

    # the sequencer and the detector hold high-resistance poly, so they are drawn into this cell
    flatten -nosubcircuits -doinplace xseq
    flatten -nosubcircuits -doinplace xdet
    on ""
}
# top

# a Tcl error, a short or a rule error leaves no layout behind; the failed one is kept aside
if {[catch {
    draw_$top
    load $top
    put_labels $top
    select top cell
    puts "shorts $top: $::shorts"
    drc style drc(full)
    drc catchup
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drc $top: $errors"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why, first at [lindex $boxes 0]"
    }
} message]} {
    puts stderr "layout of $top failed: $::errorInfo"
    exit 1
}
if {$::shorts > 0 || $errors > 0} {
    gds write $out/$top.failed.gds
    exit 1
}
gds write $out/$top.gds
quit -noprompt
