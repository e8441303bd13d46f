# Comparator core layout

# Set the spaces between units and between tracks
set gap 0.5
set pitch 0.5
set tracks [dict create]
set taps [dict create]
set well {}
set axis {}
set spans [dict create]

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Paint a cut, and pads on the layers named
proc via {cut x y args} {
    rect $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    foreach layer $args { rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
}

# Note a point of a net's track
proc on_track {net x y} {
    global tracks
    dict lappend tracks "$net [format %.3f $y]" $x
}

# Run a Metal2 stub from a terminal to a track
# Gates are reached upwards and sources and drains downwards, each on a
# horizontal Metal3 track in the channel beside its row. The tracks of a
# net meet a vertical Metal4 spine.
proc stub {net x y1 y2} {
    set end [expr {$y2 > $y1 ? $y2 + 0.15 : $y2 - 0.15}]
    rect metal2 [expr {$x-0.1}] [expr {min($y1,$end)}] [expr {$x+0.1}] [expr {max($y1,$end)}]
    via via2 $x $y2
    on_track $net $x $y2
}

# Lift a Metal2 point to Metal5
# Resistors and capacitors reach their spines on Metal5, since Metal3 near
# them belongs to the rows beside.
proc tap {net x y {pads {metal2 metal3}}} {
    global taps
    via via2 $x $y {*}$pads
    via via3 $x $y metal4
    via via4 $x $y
    dict lappend taps $net [list $x $y]
}

# Place an rppd of n equal bars in series, its ends on nets first and last
# The bars are joined at alternate ends, and each end is lifted over its
# bar, so that the two ends reach Metal5 at different heights.
proc resistor {x y w l n first last} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l [expr {double($l)/$n}] nx $n bar 0 viagl 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    set pitch [expr {$w + 0.48}]
    set head [expr {double($l)/$n/2 + 0.24}]
    set left [expr {$x - ($n-1)*$pitch/2}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 ? -$head : $head}]
        rect metal2 [expr {$left + $k*$pitch}] [expr {$y+$end-0.185}] [expr {$left + ($k+1)*$pitch}] [expr {$y+$end+0.185}]
    }
    set end [expr {$n % 2 ? $head : -$head}]
    foreach {net bx by lift} [list $first $left [expr {$y-$head}] 1.5 $last [expr {$left + ($n-1)*$pitch}] [expr {$y+$end}] [expr {$end > 0 ? -1.5 : 2.5}]] {
        rect metal2 [expr {$bx-0.1}] [expr {min($by, $by+$lift)}] [expr {$bx+0.1}] [expr {max($by, $by+$lift)}]
        tap $net $bx [expr {$by+$lift}]
    }
    tap vss [expr {$left - $w/2.0 - 0.56}] $y metal3
}

# Place a cap_cmim, its top plate on net and its bottom plate on vss
# The top plate leaves on TopMetal1 to a TopVia1 below the cell.
proc capacitor {net w x y} {
    global taps
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    set low [expr {$y - $w/2.0 - 2.2}]
    rect metal6 [expr {$x-0.82}] [expr {$low-0.82}] [expr {$x+0.82}] $y
    rect via5 [expr {$x-0.31}] [expr {$low-0.31}] [expr {$x+0.31}] [expr {$low+0.31}]
    rect metal5 [expr {$x-0.5}] [expr {$low-0.5}] [expr {$x+0.5}] [expr {$low+0.5}]
    dict lappend taps $net [list $x $low]
    set edge [expr {$x - $w/2.0 - 0.6}]
    rect metal5 [expr {$edge-1.0}] [expr {$y-0.5}] [expr {$edge+0.1}] [expr {$y+0.5}]
    dict lappend taps vss [list [expr {$edge-0.5}] $y]
}

# Generate a transistor
# The gate head is moved out to 0.36 um beyond the diffusion, since at the
# kit's 0.22 um its Metal2 lies too near that of a narrow drain. Terminal
# places are read back from the generator's labels, which name only the
# first two sources and drains.
proc device {key type w l {nf 1}} {
    global dev
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf topc 1 botc 0 gate_to_polycont 0.36]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    save $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set sides {}
    set gates {}
    foreach {- x y name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\w+)} $text] {
        set at [list [expr {$x*0.005}] [expr {$y*0.005}]]
        if {[string match G* $name]} { lappend gates $at } else { lappend sides $at }
    }
    set sides [lsort -real -index 0 $sides]
    while {[llength $sides] <= $nf} {
        lassign [lrange $sides end-1 end] a b
        lappend sides [list [expr {2*[lindex $b 0] - [lindex $a 0]}] [lindex $b 1]]
    }
    dict set dev $key [dict create cell $cell left $x1 right $x2 low $y1 high $y2 \
        sides $sides gates $gates pmos [string match *pmos $type]]
}

# Give the preamp outputs a free track on either side
# Their wiring sets the preamp's bandwidth, and most of it is the coupling
# of long tracks to their neighbours.
proc spaced {nets} {
    set slots {}
    foreach net $nets {
        if {$net in {amp_p amp_n}} {
            if {[llength $slots] && [lindex $slots end] ne "-"} { lappend slots - }
            lappend slots $net -
        } else {
            lappend slots $net
        }
    }
    return $slots
}

# Place a row of transistors below the line top
# Each unit is {key drain gate source ?body?}; fingers alternate drain and
# source. A first unit {lead gates sides} sets the order of those tracks,
# and a unit {space w} leaves w um free. In the order, - is a free slot,
# a|b puts a left and b right of the axis in one slot, and =net runs a
# track of net over the whole row with no stub.
# Where axis is set, the row is centred on it. The body defaults to vss, or to vdd for a pmos row. The well of a
# pmos row joins that of a pmos row just above on the same net.
# Gate tracks lie above the row, then source and drain tracks and a tie
# strip below it. Returns the lowest line that the row uses.
proc row {x top units} {
    global dev gap pitch well axis
    set gates {}
    set sides {}
    if {[lindex $units 0 0] eq "lead"} {
        lassign [lindex $units 0] - gates sides
        set units [lrange $units 1 end]
    }
    set high 0
    set low 0
    foreach unit $units {
        lassign $unit key drain gate source
        if {$key eq "space"} { continue }
        set d [dict get $dev $key]
        if {$gate ni [split [join $gates |] |]} { lappend gates $gate }
        foreach net [list $drain $source] { if {$net ni [split [join $sides |] |]} { lappend sides $net } }
        set high [expr {max($high, [dict get $d high])}]
        set low [expr {min($low, [dict get $d low])}]
    }
    set gates [spaced $gates]
    set sides [spaced $sides]
    set y [expr {$top - [llength $gates]*$pitch - 0.3 - $high}]
    set spans {}
    foreach slot $gates k [lsearch -all $gates *] {
        set ty [expr {$top - 0.25 - $k*$pitch}]
        if {[string index $slot 0] eq "="} { lappend spans [string range $slot 1 end] $ty; continue }
        foreach net [split $slot |] { set gate_y($net) $ty }
    }
    foreach slot $sides k [lsearch -all $sides *] {
        set ty [expr {$y + $low - 0.45 - $k*$pitch}]
        if {[string index $slot 0] eq "="} { lappend spans [string range $slot 1 end] $ty; continue }
        foreach net [split $slot |] { set side_y($net) $ty }
    }
    set tie_y [expr {$y + $low - 0.45 - [llength $sides]*$pitch - 0.1}]

    if {$axis ne ""} {
        set width [expr {-$gap}]
        foreach unit $units {
            if {[lindex $unit 0] eq "space"} { set width [expr {$width + [lindex $unit 1]}]; continue }
            set d [dict get $dev [lindex $unit 0]]
            set width [expr {$width + [dict get $d right] - [dict get $d left] + $gap}]
        }
        set x [expr {$axis - $width/2}]
    }
    set left $x
    set pmos 0
    foreach unit $units {
        lassign $unit key drain gate source
        if {$key eq "space"} { set left [expr {$left + $drain}]; continue }
        set d [dict get $dev $key]
        set cx [expr {$left - [dict get $d left]}]
        box values 0 0 0 0
        getcell [dict get $d cell] child 0 0 parent [format %.3f $cx] [format %.3f $y]
        set k 0
        foreach at [dict get $d sides] {
            lassign $at sx sy
            set net [expr {$k % 2 ? $source : $drain}]
            rect metal1 [expr {$cx+$sx-0.15}] [expr {$y+[dict get $d low]}] [expr {$cx+$sx+0.15}] [expr {$y+$sy}]
            stub $net [expr {$cx+$sx}] [expr {$y+$sy}] $side_y($net)
            incr k
        }
        foreach at [dict get $d gates] {
            lassign $at gx gy
            stub $gate [expr {$cx+$gx}] [expr {$y+$gy}] $gate_y($gate)
        }
        set pmos [dict get $d pmos]
        set left [expr {$cx + [dict get $d right] + $gap}]
    }

    # Run the shared nets' tracks over the whole of a centred row, so that
    # their reach towards far spines couples the same into both halves
    set right [expr {$left - $gap}]
    foreach {net ty} $spans {
        on_track $net $x $ty
        on_track $net $right $ty
    }
    if {$axis ne ""} {
        foreach net {clk vdd vss} {
            foreach place {gate_y side_y} {
                if {[info exists ${place}($net)]} {
                    set ty [set ${place}($net)]
                    on_track $net $x $ty
                    on_track $net $right $ty
                }
            }
        }
    }

    # Tie the body along the whole row
    set tie [lindex [lindex $units 0] 4]
    if {$tie eq ""} { set tie [expr {$pmos ? "vdd" : "vss"}] }
    set kind [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    rect $kind [expr {$x-0.07}] [expr {$tie_y-0.15}] [expr {$right+0.6}] [expr {$tie_y+0.15}]
    rect ${kind}cont $x [expr {$tie_y-0.08}] [expr {$right+0.53}] [expr {$tie_y+0.08}]
    rect metal1 [expr {$x-0.05}] [expr {$tie_y-0.08}] [expr {$right+0.58}] [expr {$tie_y+0.08}]
    via via1 [expr {$right+0.4}] $tie_y metal1 metal2
    via via2 [expr {$right+0.4}] $tie_y
    on_track $tie [expr {$right+0.4}] $tie_y
    set bottom [expr {$tie_y - 0.5}]
    if {$pmos} {
        rect nwell [expr {$x-0.6}] [expr {$bottom+0.1}] [expr {$right+1.2}] [expr {$top-0.1}]
        if {[llength $well] && [lindex $well 0] eq $tie} {
            rect nwell [expr {$x-0.6}] [expr {$top-0.2}] [expr {max($right, [lindex $well 1]) + 1.2}] [lindex $well 2]
        }
        set well [list $tie $right [expr {$bottom+0.2}]]
    } else {
        set well {}
    }
    return $bottom
}

# Place rows one below the other
proc rows {x top args} {
    foreach units $args { set top [expr {[row $x $top $units] - 0.3}] }
    return $top
}

# Run each net's tracks to its spine
# A spine takes the first column from x on whose span it leaves free, or
# from the net's leftmost point where x is near, though not left of 16.5 um,
# clear of the preamp outputs.
proc spines {x nets {width 0.2}} {
    global tracks taps spans
    foreach net $nets {
        set ys {}
        set near {}
        dict for {key xs} $tracks { if {[lindex $key 0] eq $net} { lappend ys [lindex $key 1]; lappend near {*}$xs } }
        set from [expr {$x eq "near" ? max(16.5, floor([tcl::mathfunc::min {*}$near]*2)/2.0) : $x}]
        set lifted [expr {[dict exists $taps $net] ? [dict get $taps $net] : {}}]
        set all [concat $ys [lmap point $lifted { lindex $point 1 }]]
        if {![llength $all]} { error "no track on $net" }
        set y1 [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
        set y2 [expr {max([tcl::mathfunc::max {*}$all] + 0.15, $y1 + 0.8)}]
        set cx [slot $from $y1 $y2]
        rect metal4 [expr {$cx-$width/2}] $y1 [expr {$cx+$width/2}] $y2
        foreach y $ys {
            track $y [concat [dict get $tracks "$net $y"] $cx]
            via via3 $cx $y
            dict unset tracks "$net $y"
        }
        foreach point $lifted {
            lassign $point px py
            rect metal5 [expr {min($px,$cx) - 0.15}] [expr {$py-0.15}] [expr {max($px,$cx) + 0.15}] [expr {$py+0.15}]
            via via4 $cx $py
        }
        dict unset taps $net
        dict set spans $net [list $cx $y1 $y2]
    }
}

# Find the first free spine column from x over a span
proc slot {x y1 y2} {
    global used pitch
    for {set column 0} {1} {incr column} {
        set cx [format %.3f [expr {$x + $column*$pitch}]]
        set free 1
        foreach {a b} [expr {[info exists used($cx)] ? $used($cx) : {}}] {
            if {$y1 < $b + 0.6 && $y2 > $a - 0.6} { set free 0 }
        }
        if {$free} { lappend used($cx) $y1 $y2; return $cx }
    }
}

# Draw a track through points, at least 0.8 um long for its area
proc track {y xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
    rect metal3 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}]
}

# Draw the tracks that meet no spine
proc local_tracks {} {
    global tracks
    dict for {key xs} $tracks { track [lindex $key 1] $xs }
}

# Label a port on its spine
proc port_label {net {name ""}} {
    global spans
    if {$name eq ""} { set name $net }
    lassign [dict get $spans $net] cx y1 y2
    box values [format %.3f [expr {$cx-0.1}]] [format %.3f [expr {$y2-0.3}]] [format %.3f [expr {$cx+0.1}]] [format %.3f $y2]
    label $name c metal4
    port make
}

# Generate the devices
device long_n sg13_lv_nmos 2 4
device clamp sg13_lv_nmos 1 0.5
device latch_pair sg13_lv_nmos 4 0.5 2
device n2 sg13_lv_nmos 2 0.13
device n1 sg13_lv_nmos 1 0.13
device n06 sg13_lv_nmos 0.6 0.13
device n03 sg13_lv_nmos 0.3 0.13
device p2 sg13_lv_pmos 2 0.13
device p12 sg13_lv_pmos 1.2 0.13
device p1 sg13_lv_pmos 1 0.13
device p06 sg13_lv_pmos 0.6 0.13
device p03 sg13_lv_pmos 0.3 0.13
device long_p sg13_lv_pmos 8 4
device diode sg13_lv_nmos 0.3 1
device sink sg13_lv_nmos 1 20
foreach bit {0 1 2 3 h} width {0.15 0.15 0.15 0.3 0.15} length {2.5 1.25 0.625 0.625 5} { device cascode$bit sg13_lv_nmos $width $length }
set loads [magic::gencell_makecell sg13g2::rppd w 0.5 l 76 nx 2 bar 0 viagl 100]

# Start the cell
cellname create comparator
load comparator

# Place the preamp's tail and the latch above the pair
# The latch's logic rows lead, its core follows, and its input row ends
# just above the pair. Its rows are centred on one axis, its halves
# mirrored about it (the right half's units name source before drain), and
# its spines stand on the axis, so that both halves' tracks run equally far.
# Mirrored nets share a slot, so each sees the same neighbours at the same
# distance. The cross-coupled on and op must cross the axis on gate tracks
# of their own; each core row has a clock track on either side of them at
# the same distance, and the preamp outputs' slot lies midway between them.
# The tail is two mirrored units, drains outside, so dp and dq each face
# a tail drain.
set x 6
set top 160
set top [rows $x $top {*}[lrepeat 4 [lrepeat 4 {long_n tail vbt vss}]]]
set axis 13.5
set gates {srp srn - - set|rst onb|opb on|op -}
set top [rows $x $top \
    [list [list lead $gates {outn|outp srp_mid|srn_mid srp|srn set|rst onb|opb vss - - - - -}] \
        {n03 onb on vss} {n06 set onb vss} {n1 srp set srp_mid} {n1 srp_mid srn vss} {n1 outn srp vss} \
        {n1 vss srn outp} {n1 vss srp srn_mid} {n1 srn_mid rst srn} {n06 vss opb rst} {n03 vss op opb}] \
    [list [list lead $gates {outn|outp srp|srn set|rst onb|opb vdd - - - -}] \
        {p06 onb on vdd} {p12 set onb vdd} {p1 srp set vdd} {p1 srp srn vdd} {p2 outn srp vdd} \
        {p2 vdd srn outp} {p1 vdd srp srn} {p1 vdd rst srn} {p12 vdd opb rst} {p06 vdd op opb}]]
set top [rows $x $top {{lead {=clk on - op clk} {dp|dq - on|op - vdd - - -}}
    {p1 dp clk vdd} {p1 on clk vdd} {p2 on op vdd} {p2 vdd on op} {p1 vdd clk op} {p1 vdd clk dq}}]
set top [rows $x $top {{lead {=clk - op - amp_p|amp_n - on - clk} {dp|dq on|op - latch_tail vss - - -}}
    {n2 on op dp} {latch_pair dp amp_p latch_tail} {n2 latch_tail clk vss} {n2 vss clk latch_tail} {latch_pair dq amp_n latch_tail} {n2 dq on op}}]
set axis {}
set outputs $top

# Place the preamp's pair and the trim DAC's cascodes
# The pair is a cross-quad of 2/4 um units, a side on inp and on inn. The
# output clamps open its rows, one on each. A cascode group's two devices
# sit side by side, on the two outputs, the longest groups last.
set a {long_n amp_n inp tail}
set b {long_n amp_p inn tail}
set top [rows $x $top [list {clamp amp_p amp_p amp_n} $a $b $b $a] [list {clamp amp_n amp_n amp_p} $b $a $a $b]]
set cascodes {}
foreach side {a b} {
    set row {}
    foreach bit {3 2 1 0 h} {
        set stay [expr {$side eq "a" ? "tap_p" : "tap_n"}]
        set leave [expr {$side eq "a" ? "tap_n" : "tap_p"}]
        lappend row [list cascode$bit $stay stay_$side$bit sink_$side$bit] [list cascode$bit $leave leave_$side$bit sink_$side$bit]
    }
    lappend cascodes $row
}
set top [rows $x $top {*}$cascodes]
set amp_low $top

# Place the sign inverters and the steering logic under the cascodes
# The steering gates stay short, since a code change charges them from
# the gate rail.
# A nand and an inverter a group run on the gate rail.
# Each bit's two groups share a row pair; sign_b steers group a of a bit
# and sign group b, the other way round for the search groups.
set top [rows $x $top {{n03 sign_b trim4 vss} {n03 sign sign_b vss}} {{p06 sign_b trim4 vdd} {p06 sign sign_b vdd}}]
foreach bit {0 1 2 3 h} code {trim0 trim1 trim2 trim3 trim_search} {
    set nmos {}
    set pmos {}
    foreach side {a b} {
        set sign [expr {($side eq "a") == ($bit ne "h") ? "sign_b" : "sign"}]
        set group $side$bit
        lappend nmos [list n03 leave_$group stay_$group vss] [list n03 stay_$group $code mid_$group] [list n03 mid_$group $sign vss]
        lappend pmos [list p03 leave_$group stay_$group gate_rail gate_rail] [list p03 stay_$group $code gate_rail gate_rail] \
            [list p03 stay_$group $sign gate_rail gate_rail]
    }
    set top [rows $x $top $nmos $pmos]
}

# Place the unit diode and the sinks in one array
# Every group sits point-symmetric about the array's centre, so each sees
# the same linear gradient; a0 and b0 share the centre. A search group's
# two series units are mirror images, the upper one on the group's drain.
set half {A3 D B3 A2 D BH  D B3 A1 D A3 D  B2 D A3 AH D B1  D A2 B2 D A3 B3}
set map [concat $half {D B3 A0 B0 B3 D} [lreverse $half]]
set rows {}
for {set r 0} {$r < 9} {incr r} {
    set row {}
    foreach letter [lrange $map [expr {$r*6}] [expr {$r*6 + 5}]] {
        set group [string tolower $letter]
        switch -glob -- $letter {
            D { lappend row {sink unit_gate unit_gate vss} }
            ?H { lappend row [expr {$r < 4 ? "sink sink_$group unit_gate half_$group" : "sink half_$group unit_gate vss"}] }
            default { lappend row [list sink sink_$group unit_gate vss] }
        }
    }
    lappend rows $row
}
set array_top $top
set top [rows $x $top {*}$rows [lrepeat 4 {sink rail_low rail_low vss}]]

# Place the cascode and gate rail diodes
set top [rows $x $top {{diode cascode cascode unit_gate} {diode cascode cascode unit_gate} {diode gate_rail gate_rail rail_low}
    {diode gate_rail gate_rail rail_low}}]

# Place the replica of the input pair, as the preamp's
set tail [lrepeat 4 {long_n replica_tail vbt vss}]
set a {long_n sense tap_high replica_tail}
set b {long_n mirror tap_low replica_tail}
set top [rows $x $top $tail $tail [list $a $b $b $a] [list $b $a $a $b] $tail $tail]

# Place the replica's load mirror, its two sides interleaved
# The difference diode and the unit and rail sources follow in a third row.
set a {long_p sense mirror vdd}
set b {long_p mirror mirror vdd}
set d {long_p sense sense vdd}
set top [rows $x $top [list $a $b $a $b $b $a $b $a] [list $b $a $b $a $a $b $a $b] \
    [list $d $d {long_p cascode sense vdd} {long_p gate_rail sense vdd} {long_p cascode sense vdd} $d $d]]

# Place the preamp loads, two halves a side, in two guard rings
# The outputs are at the top, beside the pair, the taps where the halves
# meet, and vdd at the bottom. Their tracks stay left of the rows.
set rx 2
set head [expr {76/2.0 + 0.24}]
set ry [expr {$outputs + 0.5 - $head}]
set ry2 [expr {$ry - 2*$head - 4}]
foreach y [list $ry $ry2] {
    box values 0 0 0 0
    getcell $loads child 0 0 parent $rx $y
    tap vss [expr {$rx-1.3}] $y metal3
}
stub amp_p [expr {$rx-0.49}] [expr {$ry+$head}] [expr {$ry+$head+0.6}]
stub amp_n [expr {$rx+0.49}] [expr {$ry+$head}] [expr {$ry+$head+1.4}]
set meet [expr {($ry - $head + $ry2 + $head)/2}]
foreach net {tap_p tap_n} bx [list [expr {$rx-0.49}] [expr {$rx+0.49}]] lift {0.45 -0.45} {
    rect metal2 [expr {$bx-0.1}] [expr {$ry2+$head}] [expr {$bx+0.1}] [expr {$ry-$head}]
    tap $net $bx [expr {$meet+$lift}]
}
rect metal2 [expr {$rx-0.49}] [expr {$ry2-$head-0.185}] [expr {$rx+0.49}] [expr {$ry2-$head+0.185}]
rect metal2 [expr {$rx-0.59}] [expr {$ry2-$head}] [expr {$rx-0.39}] [expr {$ry2-$head+1.5}]
tap vdd [expr {$rx-0.49}] [expr {$ry2-$head+1.5}]

# Place the reference divider left of the loads, at the bottom
# Its taps on Metal5 keep clear of the loads' and the capacitors' own.
set cy [expr {$top + 75}]
resistor -12 $cy 1 561.45 4 vss tap_low
resistor -20 $cy 1 27.6 1 tap_low tap_high
resistor -28 $cy 1 370.45 3 tap_high vref

# Place the gate rail capacitor right of the cascodes
capacitor gate_rail 11.5 75 [expr {$outputs - 8}]

# Connect the blocks
# The preamp outputs run on the latch's axis, 1.5 um apart, between the
# latch's own spines, which mirror about on and op. The steering gates are
# driven weakly from the gate rail, so their spines stand at their rows
# and their tracks stay short. Other spines that reach the cascode rows
# stand right of them. The sink nodes and the bias rails, which settle
# slowly, keep a free column between them and the other spines.
set column -8
foreach net {outn srp set onb dp on - amp_p - amp_n - op dq opb rst srn outp} {
    if {$net ne "-"} { spines [expr {13.5 + 0.5*$column}] $net }
    incr column
}
spines 27.5 {vdd vss} 0.28
spines 35.5 clk
set ports {vbt inp inn clk outp outn vref trim4 trim3 trim2 trim1 trim0 trim_search}
set nets [lsort -unique [concat [lmap key [dict keys $tracks] { lindex $key 0 }] [dict keys $taps]]]
set joined [lmap net $nets { expr {[llength [lsearch -all -index 0 [dict keys $tracks] $net]] > 1 || [dict exists $taps $net] || $net in $ports ? $net : [continue]} }]
set high {}
set low {}
foreach net $joined {
    set ys [lmap key [dict keys $tracks] { expr {[lindex $key 0] eq $net ? [lindex $key 1] : [continue]} }]
    if {[llength $ys] && [tcl::mathfunc::max {*}$ys] > $amp_low} { lappend high $net } else { lappend low $net }
}
set sinks {sink_a0 sink_b0 sink_a1 sink_b1 sink_a2 sink_b2 sink_a3 sink_b3 sink_ah sink_bh}
set rails {gate_rail rail_low cascode unit_gate}
spines 47.5 $sinks
set gates [lsearch -all -inline -regexp $joined {^(stay|leave|mid)_|^sign}]
spines near $gates
spines 54 [lmap net $high { expr {$net in $sinks || $net in $gates ? [continue] : $net} }]
spines 36.5 $rails
spines 39 [lmap net $low { expr {$net in $rails || $net in $gates ? [continue] : $net} }]
local_tracks
foreach net [concat vdd vss $ports] { port_label $net }

# Write the GDS
# EXTBlock is added over the rppd bodies afterwards (see the Makefile).
gds write magic.gds
quit -noprompt
