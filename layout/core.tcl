# Current-copy core layout

# Unit arrays as bit numbers with R for N_ref, M for M1 and E for a dummy, one list per row. A
# ring of dummies is added around each pattern. The m-DAC units are drawn as two halves of eight
# fingers and the n-DAC in three rows, so M1, N_ref and every bit are centred on their array.
set mdac_w 5
set mdac_l 2
set mdac_nf 8
set mdac_pattern {{2 2 1 M 0 1 2 2} {2 2 1 0 M 1 2 2}}
set mdac_switch_w 1
set mdac_switch_l 0.13
set ndac_w 2
set ndac_l 20
set ndac_pattern {{E 3 2 1 2 3 E} {3 3 R 0 R 3 3} {E 3 2 1 2 3 E}}
set ndac_switch_w 0.5
set ndac_switch_l 0.13

# fold mirror units, D for P_d and O for P_o
set fold_w 8
set fold_l 6
set fold_pattern {O D O O D O}

# cascodes, one finger per unit of their bit
set cascode_w 2
set cascode_l 1

# source and n-well of every HV PMOS
set hv_supply vdd

set ports [list it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3m y vref ib_av $hv_supply vddl vss vss_m1 vss_m2]

# kit PCell geometry (ruleset of ihp-sg13g2.tcl)
set strip_gap 0.38      ;# twice gate_to_diffcont
set strip_edge 0.15     ;# half contact_size plus diff_surround
set gate_contact 0.22   ;# gate_to_polycont, from the channel edge

# routing pitches and spaces
set track_pitch 0.7     ;# m3 tracks 0.3 wide with 0.4 via pads
set gate_clear 0.9      ;# gate track to the next track, past the PCell's gate via pads
set gate_stub 0.7       ;# switch gate contact to its via landing
set wide_space 0.3      ;# M1.e 0.22 and M2.e 0.24 beside wide metal
set array_margin 1.0    ;# a return's join to the first column
set tie_inset 0.5       ;# substrate tie and rail ends inside the array's span
set edge_margin 0.4     ;# outermost track pad to the cell edge

# kit sheet resistance in ohm per square, typical and worst (ihp-sg13g2-extract.tech)
set sheet(m1) {0.110 0.135}
set sheet(m2) {0.088 0.103}

# drawing helpers, in um on the 5 nm grid
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }
proc um {value} { return "[format %.3f [snap $value]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc v1 {x y} { pad via1 $x $y 0.1; pad m2 $x $y }
proc v2 {x y} { pad via2 $x $y 0.1; pad m3 $x $y }
proc v3 {x y} { pad m3 $x $y; pad via3 $x $y 0.1; pad m4 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y }
proc v123 {x y} { v1 $x $y; v2 $x $y; v3 $x $y }

# m4 drop from a point to a track, with the via onto the track
proc drop {x y1 y2} { vwire m4 $x $y1 $y2; v3 $x $y2 }

# substrate and well ties along a contact row
proc tie {kind x1 y1 x2 y2} {
    switch $kind {
        sub { set contact psc; set diffusion psd }
        hvsub { set contact hvpsc; set diffusion hvpsd }
        well { set contact nsc; set diffusion nsd }
        hvwell { set contact hvnsc; set diffusion hvnsd }
    }
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect $contact $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}
proc hrail {kind y x1 x2} { tie $kind $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}] }
proc vrail {kind x y1 y2} { tie $kind [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2 }

# place one kit device with its channel centre at x y
proc device {name type x y args} {
    global dev
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    set nf [dict get [dict merge {nf 1} $args] nf]
    if {$nf == 1} { set labels {D S G} } else { set labels {D0 S1 G0} }
    if {$nf > 1 && [dict exists $args conn_gates] && [dict get $args conn_gates]} { set labels {D0 S1 G} }
    foreach label $labels {
        findlabel $name/$label
        lappend found [expr {[lindex [box values] 0] + 0.0025}] [expr {[lindex [box values] 1] + 0.0025}]
    }
    lassign $found x0 y0 x1 y1 xg yg
    set pitch [expr {$x1 - $x0}]
    set dx [snap [expr {$x - ($x0 + $nf * $pitch / 2.0)}]]
    set dy [snap [expr {$y - $y0}]]
    select cell $name
    set b [box values]
    move to [um [expr {[lindex $b 0] + $dx}]] [um [expr {[lindex $b 1] + $dy}]]
    select clear
    set dev($name) [list [snap [expr {$x0 + $dx}]] [snap $pitch] [snap $y] [snap [expr {$yg - $y0}]] $nf]
}

# strip k and gate k of a device, and the y of its gate contacts
proc sx {name k} { global dev; lassign $dev($name) x0 pitch; return [snap [expr {$x0 + $k * $pitch}]] }
proc gx {name k} { global dev; lassign $dev($name) x0 pitch; return [snap [expr {$x0 + ($k + 0.5) * $pitch}]] }
proc gy {name {side 1}} { global dev; lassign $dev($name) x0 pitch y g; return [snap [expr {$y + $side * $g}]] }
proc dy {name} { global dev; return [lindex $dev($name) 2] }
proc nf {name} { global dev; return [lindex $dev($name) 4] }

# m3 segment over the strips k of a device at height y, with a via on each
proc strips {name y ks} {
    foreach k $ks { v2 [sx $name $k] $y }
    hwire m3 $y [sx $name [lindex $ks 0]] [sx $name [lindex $ks end]]
}
# m3 segment over the gate contacts of fingers ks, side 1 for top and -1 for bottom
proc gates {name side ks} {
    set y [gy $name $side]
    foreach k $ks { v2 [gx $name $k] $y }
    hwire m3 $y [gx $name [lindex $ks 0]] [gx $name [lindex $ks end]]
}
proc range {first last {step 1}} {
    set list {}
    for {set k $first} {$k <= $last} {incr k $step} { lappend list $k }
    return $list
}

proc width {l nf} { global strip_gap strip_edge; return [expr {$nf * ($l + $strip_gap) + 2 * $strip_edge}] }

# trunks: one m4 line per net at the left edge, joining the tracks of every channel
set trunk_nets [list vss vddl $hv_supply ms0 ms1 ms2 g x d2 vg3m y vg3 vref ib_av it n0 n1 n2 n3 c0 c1 c2 c3 vcg pk w wb]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {-1.0 - 0.8 * $index}]
    set trunk_y($net) {}
    incr index
}

# m3 track from x1 to x2, carried on to the net's trunk
proc track {net y x1 x2} {
    global trunk_x trunk_y
    if {[info exists trunk_x($net)]} {
        set x1 [expr {min($x1, $trunk_x($net))}]
        v3 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
    hwire m3 $y $x1 $x2
}
# metal-1 rail carried on to the net's trunk
proc rail_trunk {net y x} {
    global trunk_x trunk_y
    hwire m1 $y $trunk_x($net) $x 0.26
    pad m1 $trunk_x($net) $y
    v123 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

# device pins: a via stack up to m4, collected per net for the channel above the row
proc pin {net x y} { global pins; lappend pins($net) [list $x $y] }
proc strip_pin {net name k} { v23 [sx $name $k] [dy $name]; pin $net [sx $name $k] [dy $name] }
proc gate_pin {net name k} { v23 [gx $name $k] [gy $name]; pin $net [gx $name $k] [gy $name] }
proc rail_pin {net x y} { pad m1 $x $y; v123 $x $y; pin $net $x $y }

# Small devices have no vias of their own: their drain jogs left and their gate right on metal 1.
proc tiny_drain_pin {net name {reach 0.8}} {
    set x [sx $name 0]
    set y [expr {[dy $name] - 0.9}]
    vwire m1 $x [expr {[dy $name] - 0.15}] $y
    hwire m1 $y $x [expr {$x - $reach}]
    v123 [expr {$x - $reach}] $y
    pin $net [expr {$x - $reach}] $y
}
proc tiny_gate_pin {net name} {
    set x [gx $name 0]
    set top [gy $name]
    set y [expr {$top + 0.75}]
    vwire m1 $x [expr {$top + 0.15}] $y
    hwire m1 $y $x [expr {$x + 0.9}]
    v123 [expr {$x + 0.9}] $y
    pin $net [expr {$x + 0.9}] $y
}
proc source_stub {name rail_y} { vwire m1 [sx $name 1] [expr {[dy $name] - 0.15}] $rail_y }

# route the collected pins up to one track per net, in the order given from the bottom track
proc channel {bottom nets} {
    global pins
    set y $bottom
    foreach net $nets {
        if {![info exists pins($net)]} { error "no pin of $net below the channel at $bottom" }
        set xs {}
        foreach point $pins($net) {
            lassign $point x from
            drop $x $from $y
            lappend xs $x
        }
        track $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set y [expr {$y + 0.7}]
    }
    if {[llength [array names pins]] != [llength $nets]} { error "pins left without a track: [array names pins]" }
    array unset pins
    return [expr {$y - 0.7}]
}

# devices in a row from left to right, each after its gap
proc place_row {y x entries} {
    foreach entry $entries {
        lassign $entry gap name type args
        set l [dict get $args l]
        set nf [dict get [dict merge {nf 1} $args] nf]
        set x [expr {$x + $gap + [width $l $nf] / 2.0}]
        device $name $type [snap $x] $y {*}$args
        set x [expr {$x + [width $l $nf] / 2.0}]
    }
    return $x
}
proc left {name} { global dev; return [expr {[sx $name 0] - 0.15}] }
proc right {name} { return [expr {[sx $name [nf $name]] + 0.15}] }

# Metal1 and Metal2 stacked over a rectangle, with a via1 array between them
proc stacked {x1 y1 x2 y2} {
    set inset 0.1
    rect m2 $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect via1 [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# Switch gate: metal 1 from the contact to a via landing toward the array, an m3 jog and an m4 drop
# to the select track. The metal 1 starts past the contact centre to keep clear of the strips.
proc switch_gate {name inward jog track_y} {
    global gate_stub
    set x [gx $name 0]
    set land [expr {[gy $name] + $inward * $gate_stub}]
    vwire m1 $x [expr {[gy $name] + $inward * 0.15}] $land
    v1 $x $land
    v2 $x $land
    hwire m3 $land $x [expr {$x + $jog}]
    v3 [expr {$x + $jog}] $land
    drop [expr {$x + $jog}] $land $track_y
}

# channel centre of a placed device
proc centre_of {name} {
    global dev
    lassign $dev($name) x0 pitch y g nf
    return [list [expr {$x0 + $nf * $pitch / 2.0}] $y]
}

# centroid of each matched group against the centre of every slot of its array's pattern
proc report_centroids {array groups labels slots} {
    set xc 0.0
    set yc 0.0
    foreach name $slots {
        lassign [centre_of $name] x y
        set xc [expr {$xc + $x / [llength $slots]}]
        set yc [expr {$yc + $y / [llength $slots]}]
    }
    foreach group [dict keys $labels] {
        set names [dict get $groups $group]
        set dx 0.0
        set dy 0.0
        foreach name $names {
            lassign [centre_of $name] x y
            set dx [expr {$dx + ($x - $xc) / [llength $names]}]
            set dy [expr {$dy + ($y - $yc) / [llength $names]}]
        }
        puts [format "centroid of %s %s, %d devices: %.3f um, %.3f um from the array centre" $array \
            [dict get $labels $group] [llength $names] [expr {round($dx * 1000) / 1000.0}] [expr {round($dy * 1000) / 1000.0}]]
    }
}

# sheet resistance of stacked layers, corner 0 typical and 1 worst
proc sheet_of {layers corner} {
    global sheet
    set conductance 0.0
    foreach layer $layers { set conductance [expr {$conductance + 1.0 / [lindex $sheet($layer) $corner]}] }
    return [expr {1.0 / $conductance}]
}
proc ohms {layers length width corner} {
    return [expr {[sheet_of $layers $corner] * abs($length) / $width}]
}

# Mean potential of the loads per ampere of their total, each load drawing the same current, from a
# nodal solve of the wires {node node ohms} with node pin at zero
proc mean_return {wires loads} {
    set nodes {}
    foreach wire $wires {
        foreach node [lrange $wire 0 1] {
            if {$node ne "pin" && [lsearch -exact $nodes $node] < 0} { lappend nodes $node }
        }
    }
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {
        set b($i) 0.0
        for {set j 0} {$j < $n} {incr j} { set a($i,$j) 0.0 }
    }
    foreach wire $wires {
        lassign $wire p q resistance
        set i [lsearch -exact $nodes $p]
        set j [lsearch -exact $nodes $q]
        set g [expr {1.0 / $resistance}]
        if {$i >= 0} { set a($i,$i) [expr {$a($i,$i) + $g}] }
        if {$j >= 0} { set a($j,$j) [expr {$a($j,$j) + $g}] }
        if {$i >= 0 && $j >= 0} {
            set a($i,$j) [expr {$a($i,$j) - $g}]
            set a($j,$i) [expr {$a($j,$i) - $g}]
        }
    }
    foreach load $loads {
        set i [lsearch -exact $nodes $load]
        if {$i < 0} { error "load $load is on no wire" }
        set b($i) [expr {$b($i) + 1.0 / [llength $loads]}]
    }

    # eliminate, then substitute back
    for {set k 0} {$k < $n} {incr k} {
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {$a($i,$k) == 0.0} { continue }
            set f [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j < $n} {incr j} { set a($i,$j) [expr {$a($i,$j) - $f * $a($k,$j)}] }
            set b($i) [expr {$b($i) - $f * $b($k)}]
        }
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $b($i)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - $a($i,$j) * $v($j)}] }
        set v($i) [expr {$sum / $a($i,$i)}]
    }
    set total 0.0
    foreach load $loads { set total [expr {$total + $v([lsearch -exact $nodes $load])}] }
    return [expr {$total / [llength $loads]}]
}

load core
box 0um 0um 0um 0um
set tiny {viasrc 0 viadrn 0 viagate 0 botc 0}

# draw the m-DAC array: halves of M1 and the M2 units in common centroid inside a ring of dummies
puts "drawing the m-DAC array"
set mdac_gap 1.5                                  ;# column gap: the centre tie with M2.e either side
set mdac_tap [expr {$mdac_w / 2.0 - 0.9}]         ;# drain and source via rows, clear of the gate tracks
set mpad [expr {$mdac_w / 2.0 + $gate_contact}]
set mrow_pitch [expr {2 * $mpad + $gate_clear + 2 * $track_pitch}]
set switch_half [expr {($mdac_switch_l + $strip_gap) / 2.0}]
set switch_space 1.0                              ;# switch centre to its strap: half the diffusion and M1.e
set strap_w 4.0
set line_w 2.0
set stub_w 1.0
set centre_tie_w 0.8
set end_tie_w 2.0
set line_gap 0.5                                  ;# M1 line to the first select track
set edge_reach 1.0                                ;# edge dummy's vss jog past its outer strip
set mgate_jog 1.2                                 ;# switch gate drop, past its source strip

set mdac_cols [expr {[llength [lindex $mdac_pattern 0]] + 2}]
set mdac_pitch [snap [expr {[width $mdac_l $mdac_nf] + $mdac_gap}]]
set strap_x [expr {$line_w + $wide_space}]
set mdac_x0 [expr {$strap_x + $strap_w + $array_margin}]
set mdac_right [expr {$mdac_x0 + $mdac_cols * $mdac_pitch}]
set end_tie_x [expr {$mdac_right + $tie_inset}]
set centre_tie_x [expr {$mdac_x0 + $mdac_cols / 2 * $mdac_pitch}]
set mdac_args [list w $mdac_w l $mdac_l nf $mdac_nf]
set switch_args [list w $mdac_switch_w l $mdac_switch_l viasrc 0 viadrn 0 viagate 0]
set drain_strips [range 0 $mdac_nf 2]
set source_strips [range 1 $mdac_nf 2]
set finger_list [range 0 [expr {$mdac_nf - 1}]]
set switch_strip [expr {$mdac_nf / 2 - 1}]
proc mcol_x {col} { global mdac_pitch mdac_x0; return [snap [expr {$mdac_x0 + ($col + 0.5) * $mdac_pitch}]] }

# outward from a dummy row: its gate track, substrate ties, switch gate landing, switch, M2 strap,
# M1 line and the select tracks
set select_nets {ms0 ms1 ms2 vddl}
set d_sub [expr {$mpad + $gate_clear}]
set d_switch [expr {$d_sub + $track_pitch + $gate_stub + $mdac_switch_w / 2.0 + $gate_contact}]
set d_strap [expr {$d_switch + $switch_space}]
set d_line [expr {$d_strap + $strap_w + $wide_space}]
set d_track [expr {$d_line + $line_w + $line_gap}]
set mrow0 [snap [expr {$edge_margin + ([llength $select_nets] - 1) * $track_pitch + $d_track + $mrow_pitch}]]
set mrow_y [list $mrow0 [expr {$mrow0 + $mrow_pitch}]]
set mdummy_y [list [expr {$mrow0 - $mrow_pitch}] [expr {$mrow0 + 2 * $mrow_pitch}]]
set mchannel(x) [expr {$mrow0 + $mpad + $gate_clear}]
set mchannel(d2) [expr {$mchannel(x) + $track_pitch}]
set mreach(x) 0
set mreach(d2) $mdac_right
foreach net $select_nets index [range 0 [expr {[llength $select_nets] - 1}]] {
    set mtrack(0,$net) [expr {[lindex $mdummy_y 0] - $d_track - $index * $track_pitch}]
    set mtrack(1,$net) [expr {[lindex $mdummy_y 1] + $d_track + $index * $track_pitch}]
}

# draw the dummy rows, every terminal on vss, gate contacts outward
set mdummies 0
foreach y $mdummy_y out {-1 1} row {b t} {
    for {set col 0} {$col < $mdac_cols} {incr col} {
        set name md_$row$col
        device $name sg13_hv_nmos [mcol_x $col] $y {*}$mdac_args
        strips $name $y [range 0 $mdac_nf]
        gates $name $out $finger_list
        incr mdummies
    }
    track vss $y 0 [expr {$mdac_right + 1}]
    track vss [gy md_${row}0 $out] 0 [gx md_${row}[expr {$mdac_cols - 1}] [expr {$mdac_nf - 1}]]

    # substrate ties between the dummies and the switches
    set tie_y [expr {$y + $out * $d_sub}]
    set tie_x [expr {$mdac_x0 + $tie_inset}]
    hrail sub $tie_y $tie_x [expr {$mdac_right - $tie_inset}]
    pad m1 $tie_x $tie_y
    v1 $tie_x $tie_y
    v2 $tie_x $tie_y
    track vss $tie_y 0 $tie_x
}

# draw the unit rows, gate contacts and drains toward the channel; side 1 has the channel above
set mgroups {}
set mslots {}
foreach pattern $mdac_pattern row {0 1} side {1 -1} y $mrow_y dummy_y $mdummy_y {
    set out [expr {-$side}]
    set drain_y [expr {$y + $side * $mdac_tap}]
    set source_y [expr {$y - $side * $mdac_tap}]
    # the two rows drop their drains from different strips, as one column's units reach different tracks
    set drain_drop [expr {$row == 0 ? $mdac_nf / 2 : $mdac_nf / 2 + 2}]
    set switch_y [expr {$dummy_y + $out * $d_switch}]
    set strap_edge [expr {$dummy_y + $out * $d_strap}]
    set m1_stub($row) {}
    set m2_tap($row) {}
    set col 0
    foreach bit [concat E $pattern E] {
        set name mu_$row$col
        set x [mcol_x $col]
        if {$bit eq "E"} {
            # Edge dummies carry the drain of the schematic's XMD1 (x) and XMD2 (d2).
            device $name sg13_hv_nmos $x $y {*}$mdac_args
            incr mdummies
            set edge_drain [expr {$row == 0 ? ($col == 0 ? "x" : "vss") : ($col == 0 ? "vss" : "d2")}]
            gates $name $out $finger_list
            if {$edge_drain eq "vss"} {
                strips $name $source_y [range 0 $mdac_nf]
            } else {
                strips $name $source_y $source_strips
                strips $name $drain_y $drain_strips
                v3 [sx $name $drain_drop] $drain_y
                drop [sx $name $drain_drop] $drain_y $mchannel($edge_drain)
                set mreach($edge_drain) [expr {max($mreach($edge_drain), [sx $name $drain_drop])}]
            }
            set edge_x [expr {$col == 0 ? [sx $name 0] - $edge_reach : [sx $name $mdac_nf] + $edge_reach}]
            vwire m3 $edge_x $source_y [gy $name $out]
            hwire m3 $source_y $edge_x [sx $name [expr {$col == 0 ? 1 : $mdac_nf - 1}]]
            hwire m3 [gy $name $out] $edge_x [gx $name [expr {$col == 0 ? 0 : $mdac_nf - 1}]]
            v3 $edge_x $source_y
            drop $edge_x $source_y $dummy_y
            incr col
            continue
        }

        # Contact the unit gates on the channel side only, to keep the wiring on g short.
        device $name sg13_hv_nmos $x $y {*}$mdac_args [expr {$side > 0 ? "botc" : "topc"}] 0
        dict lappend mgroups $bit $name
        lappend mslots $name
        set drain_net [expr {$bit eq "M" ? "x" : "d2"}]
        strips $name $drain_y $drain_strips
        strips $name $source_y $source_strips
        gates $name 1 $finger_list
        v3 [sx $name $drain_drop] $drain_y
        drop [sx $name $drain_drop] $drain_y $mchannel($drain_net)
        set mreach($drain_net) [expr {max($mreach($drain_net), [sx $name $drain_drop])}]

        # place the source switch beyond the dummy row, its drain strip under the unit's source strip
        set switch msw_$row$col
        device $switch sg13_lv_nmos [expr {[sx $name $switch_strip] + $switch_half}] $switch_y \
            {*}$switch_args [expr {$side > 0 ? "botc" : "topc"}] 0
        v123 [sx $switch 0] $switch_y
        v3 [sx $switch 0] $source_y
        vwire m4 [sx $switch 0] $switch_y $source_y
        vwire m1 [sx $switch 1] $switch_y $strap_edge
        if {$bit eq "M"} {
            lappend m1_stub($row) [sx $switch 1]
        } else {
            lappend m2_tap($row) [list [sx $switch 1] $bit]
        }
        switch_gate $switch $side $mgate_jog $mtrack($row,[expr {$bit eq "M" ? "vddl" : "ms$bit"}])
        incr col
    }
    track g [gy mu_${row}1] 0 [gx mu_${row}[expr {$mdac_cols - 2}] [expr {$mdac_nf - 1}]]
}

# finish the channel and the select tracks
foreach net {x d2} { track $net $mchannel($net) 0 $mreach($net) }
foreach net $select_nets {
    track $net $mtrack(0,$net) 0 $mdac_right
    track $net $mtrack(1,$net) 0 $mdac_right
}
set mdac_labels {M M1 0 {bit 0} 1 {bit 1} 2 {bit 2}}
set mdac_yc [expr {($mrow0 + [lindex $mrow_y 1]) / 2.0}]
puts "m-DAC: [llength $mslots] unit halves and $mdummies dummy halves"

# Draw the returns. Each row's M2 switches land on a strap of Metal1 and Metal2, tied to the other
# row's at both ends and the centre, and the two join at the left where vss_m2 is labelled. M1's
# two switches reach their own lines through gaps in the straps' Metal1, and join at vss_m1.
puts "drawing the m-DAC returns"
foreach row {0 1} dummy_y $mdummy_y out {-1 1} {
    set strap_in($row) [expr {$dummy_y + $out * $d_strap}]
    set strap_out($row) [expr {$strap_in($row) + $out * $strap_w}]
    set line_in($row) [expr {$dummy_y + $out * $d_line}]
    set line_out($row) [expr {$line_in($row) + $out * $line_w}]
    set strap_y($row) [expr {($strap_in($row) + $strap_out($row)) / 2.0}]
    set line_y($row) [expr {($line_in($row) + $line_out($row)) / 2.0}]

    set pieces [list $strap_x]
    set gaps($row) {}
    foreach x [lsort -real $m1_stub($row)] {
        set gap [list [expr {$x - $stub_w / 2.0 - $wide_space}] [expr {$x + $stub_w / 2.0 + $wide_space}]]
        lappend pieces {*}$gap
        lappend gaps($row) $gap
    }
    lappend pieces [expr {$end_tie_x + $end_tie_w}]
    rect m2 $strap_x $strap_in($row) [lindex $pieces end] $strap_out($row)
    foreach {a b} $pieces { stacked $a $strap_in($row) $b $strap_out($row) }

    set line_end 0
    foreach x $m1_stub($row) {
        rect m1 [expr {$x - $stub_w / 2.0}] $strap_in($row) [expr {$x + $stub_w / 2.0}] $line_y($row)
        set line_end [expr {max($line_end, $x + $stub_w / 2.0)}]
    }
    stacked 0 $line_in($row) $line_end $line_out($row)
}
stacked $strap_x $strap_out(0) [expr {$strap_x + $strap_w}] $strap_out(1)
stacked 0 $line_out(0) $line_w $line_out(1)
rect m2 [expr {$centre_tie_x - $centre_tie_w / 2.0}] $strap_in(0) [expr {$centre_tie_x + $centre_tie_w / 2.0}] $strap_in(1)
rect m2 $end_tie_x $strap_in(0) [expr {$end_tie_x + $end_tie_w}] $strap_in(1)
set port_at(vss_m1) [list [expr {$line_w / 2.0}] $mdac_yc metal2]
set port_at(vss_m2) [list [expr {$strap_x + $strap_w / 2.0}] $mdac_yc metal2]

# Reduce the returns to the resistance that sets each branch's mean source potential, for the
# core_copy bench. M1's halves each return through a stub, a line and half of the join. M2's join
# halves carry equal row currents; its straps and ties are solved as a network for the halves that
# conduct. The switches' own stubs down to the straps are alike for M1 and M2 and are left out.
proc strap_wires {row taps gaps corner} {
    global strap_x strap_w centre_tie_x end_tie_x end_tie_w strap_y mdac_yc
    set points [list [list [expr {$strap_x + $strap_w / 2.0}] $row:corner] \
        [list $centre_tie_x $row:centre] [list [expr {$end_tie_x + $end_tie_w / 2.0}] $row:end]]
    foreach tap $taps { lappend points [list [lindex $tap 0] $row:[lindex $tap 0]] }
    foreach gap $gaps { foreach x $gap { lappend points [list $x $row:$x] } }
    set points [lsort -real -index 0 $points]
    set wires [list [list $row:corner pin [ohms {m1 m2} [expr {$strap_y($row) - $mdac_yc}] $strap_w $corner]]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set layers {m1 m2}
        foreach gap $gaps {
            if {[lindex $a 0] >= [lindex $gap 0] - 1e-6 && [lindex $b 0] <= [lindex $gap 1] + 1e-6} { set layers m2 }
        }
        lappend wires [list [lindex $a 1] [lindex $b 1] [ohms $layers [expr {[lindex $b 0] - [lindex $a 0]}] $strap_w $corner]]
    }
    return $wires
}
proc wire_text {layers length width} {
    set names [dict create m1 Metal1 m2 Metal2]
    set text [join [lmap layer $layers { dict get $names $layer }] " and "]
    return [format "%.1f um x %.1f um of %s, %.3f Ohm typical, %.3f Ohm worst" $width [expr {abs($length)}] \
        $text [ohms $layers $length $width 0] [ohms $layers $length $width 1]]
}
foreach row {0 1} {
    set x [lindex $m1_stub($row) 0]
    puts "return of M1, row $row stub: [wire_text m1 [expr {$line_y($row) - $strap_in($row)}] $stub_w]"
    puts "return of M1, row $row line: [wire_text {m1 m2} [expr {$x - $line_w / 2.0}] $line_w]"
    puts "return of M1, row $row join: [wire_text {m1 m2} [expr {$line_y($row) - $mdac_yc}] $line_w]"
    puts "return of M2, row $row join: [wire_text {m1 m2} [expr {$strap_y($row) - $mdac_yc}] $strap_w]"
}
puts [format "return of M2, straps %.1f um x %.1f um of Metal1 and Metal2, ties %.1f um and %.1f um of Metal2" \
    $strap_w [expr {$end_tie_x + $end_tie_w - $strap_x}] $centre_tie_w $end_tie_w]
foreach corner {0 1} name {typical worst} {
    set wires [concat [strap_wires 0 $m2_tap(0) $gaps(0) $corner] [strap_wires 1 $m2_tap(1) $gaps(1) $corner]]
    lappend wires [list 0:centre 1:centre [ohms m2 [expr {$strap_y(1) - $strap_y(0)}] $centre_tie_w $corner]]
    lappend wires [list 0:end 1:end [ohms m2 [expr {$strap_y(1) - $strap_y(0)}] $end_tie_w $corner]]
    set join [expr {[ohms {m1 m2} [expr {$strap_y(0) - $mdac_yc}] $strap_w $corner] / 4.0 + \
        [ohms {m1 m2} [expr {$strap_y(1) - $mdac_yc}] $strap_w $corner] / 4.0}]
    for {set code 1} {$code <= 7} {incr code} {
        set loads {}
        foreach row {0 1} {
            foreach tap $m2_tap($row) {
                lassign $tap x bit
                if {($code >> $bit) & 1} { lappend loads $row:$x }
            }
        }
        set straps($name,$code) [expr {[mean_return $wires $loads] - $join}]
    }
}
for {set code 1} {$code <= 7} {incr code} {
    puts [format "return of M2, straps and ties at m = %d, mean of the halves that conduct: %.3f Ohm typical, %.3f Ohm worst" \
        $code $straps(typical,$code) $straps(worst,$code)]
}
set top [expr {$mtrack(1,vddl) + $edge_margin}]

# draw A_v and M3 in one row: M3, the input pair and tail, the followers, the PMOS load and bias copies
puts "drawing A_v and M3"
set rail_lead 1.4       ;# a row's tie rail starts before its first device
set rail_pin_lead 1.0   ;# and rises to the channel there
set well_margin 1.0     ;# n-well past a row's last device or tap
set av_nrail 4.2        ;# substrate ties below the A_v row, clear of the PMOS well
set av_prail 2.4        ;# the PMOS well ties
set row_rail 1.8        ;# tie rail below the periphery rows
set yav [expr {$top + 5.0}]
place_row $yav 0 {
    {2 m3dev sg13_hv_nmos {w 5 l 1 nf 2}}
    {3 pair sg13_hv_nmos {w 4 l 4 nf 4}}
    {2 tailm sg13_hv_nmos {w 2 l 4 nf 2}}
    {5 fx sg13_hv_pmos {w 4 l 1}}
    {6 fd sg13_hv_pmos {w 4 l 1}}
    {8 pbx sg13_hv_pmos {w 2 l 4 nf 2}}
    {2 ptd sg13_hv_pmos {w 2 l 4 nf 2}}
    {2 load sg13_hv_pmos {w 1 l 8 nf 4}}
}
foreach {net k} {y 0 x 1 y 2} { strip_pin $net m3dev $k }
foreach k {0 1} { gate_pin vg3m m3dev $k }
foreach {net k} {nd 0 tail 1 vg3 2 tail 3 nd 4} { strip_pin $net pair $k }
foreach {net k} {ds 0 xs 1 xs 2 ds 3} { gate_pin $net pair $k }
foreach {net k} {nt 0 vss 1 tail 2} { strip_pin $net tailm $k }
foreach k {0 1} { gate_pin nt tailm $k }
hrail hvsub [expr {$yav - $av_nrail}] [expr {[left m3dev] - $rail_lead}] [right tailm]
rail_pin vss [expr {[left m3dev] - $rail_pin_lead}] [expr {$yav - $av_nrail}]

# tie each follower's own well to its source
foreach name {fx fd} source {xs ds} input {x d2} {
    strip_pin vss $name 0
    strip_pin $source $name 1
    gate_pin $input $name 0
    set tap_x [expr {[sx $name 1] + 1.2}]
    vrail hvwell $tap_x [expr {$yav - 1.5}] [expr {$yav + 1.5}]
    hwire m1 $yav [sx $name 1] $tap_x
    rect nwell [expr {[left $name] - 0.9}] [expr {$yav - 3.0}] [expr {$tap_x + $well_margin}] [expr {$yav + 3.0}]
}

# interdigitate the mirror load as P1 P2 P2 P1 and connect the bias copies
foreach {net k} {xs 0 $hv_supply 1 ib_av 2} { strip_pin [subst $net] pbx $k }
foreach {net k} {nt 0 $hv_supply 1 ds 2} { strip_pin [subst $net] ptd $k }
foreach name {pbx ptd} { foreach k {0 1} { gate_pin ib_av $name $k } }
foreach {net k} {nd 0 $hv_supply 1 vg3 2 $hv_supply 3 nd 4} { strip_pin [subst $net] load $k }
foreach k {0 1 2 3} { gate_pin nd load $k }
hrail hvwell [expr {$yav - $av_prail}] [expr {[left pbx] - $rail_lead}] [right load]
rail_pin $hv_supply [expr {[left pbx] - $rail_pin_lead}] [expr {$yav - $av_prail}]
rect nwell [expr {[left pbx] - 2.4}] [expr {$yav - $av_prail - $well_margin}] [expr {[right load] + $well_margin}] [expr {$yav + 2.2}]

# add the dominant-pole capacitor, top plate on vg3
set cap_x [snap [expr {[right load] + 16.0}]]
set cap_y [snap [expr {$yav + 6.0}]]
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sg13g2::cap_cmim ccap w 20 l 20
select cell ccap
set b [box values]
move to [um [expr {$cap_x - 10.6}]] [um [expr {$cap_y - 10.6}]]
select clear
set plate_x [expr {$cap_x + 13.0}]
rect m6 [expr {$cap_x + 4.0}] [expr {$cap_y - 1.0}] [expr {$plate_x + 1.0}] [expr {$cap_y + 1.0}]
pad via5 $plate_x $cap_y 0.45
pad m5 $plate_x $cap_y 0.7
pad via4 $plate_x $cap_y 0.1
pad m4 $plate_x $cap_y
pin vg3 $plate_x $cap_y
pad via4 [expr {$cap_x - 8.0}] [expr {$cap_y - 8.0}] 0.1
pad m4 [expr {$cap_x - 8.0}] [expr {$cap_y - 8.0}]
pin vss [expr {$cap_x - 8.0}] [expr {$cap_y - 8.0}]

set top [channel [expr {$yav + 4.0}] [list y vg3m x vss nd tail vg3 ds xs nt d2 $hv_supply ib_av]]

# draw the NMOS row of the n-DAC periphery: cascodes, replica stack and start-up inverter
puts "drawing the cascodes, replica and start-up devices"
set ypn [expr {$top + 3.0}]
place_row $ypn 0 [list \
    [list 2 casc0 sg13_hv_nmos [list w $cascode_w l $cascode_l nf 1]] \
    [list 2 casc1 sg13_hv_nmos [list w $cascode_w l $cascode_l nf 2]] \
    [list 2 casc2 sg13_hv_nmos [list w $cascode_w l $cascode_l nf 4]] \
    [list 2 casc3 sg13_hv_nmos [list w $cascode_w l $cascode_l nf 8]] \
    {2 ccas sg13_hv_nmos {w 1 l 1}} \
    {2 mrep sg13_hv_nmos {w 1 l 1}} \
    {4 ncopy sg13_lv_nmos {w 1 l 20}} \
    {2 nrep sg13_lv_nmos {w 1 l 20}} \
    [list 2 wn sg13_lv_nmos [list w 2 l 20 {*}$tiny]] \
    [list 3 ss sg13_lv_nmos [list w 0.3 l 0.13 {*}$tiny]] \
    [list 3 vn sg13_lv_nmos [list w 0.3 l 0.13 {*}$tiny]] \
]
foreach bit {0 1 2 3} {
    set name casc$bit
    for {set k 0} {$k <= [nf $name]} {incr k} { strip_pin [expr {$k % 2 ? "c$bit" : "vref"}] $name $k }
    for {set k 0} {$k < [nf $name]} {incr k} { gate_pin vcg $name $k }
}
strip_pin pk ccas 0
strip_pin nk ccas 1
gate_pin vddl ccas 0
strip_pin vcg mrep 0
strip_pin rb mrep 1
gate_pin vcg mrep 0
strip_pin nk ncopy 0
strip_pin vss ncopy 1
gate_pin it ncopy 0
strip_pin rb nrep 0
strip_pin rs nrep 1
gate_pin rb nrep 0
set rail_y [expr {$ypn - $row_rail}]
foreach {name drain gate} {wn w it ss rs wb vn wb w} {
    tiny_drain_pin $drain $name
    tiny_gate_pin $gate $name
    source_stub $name $rail_y
}
hrail hvsub $rail_y [expr {[left casc0] - $rail_lead}] [right mrep]
rail_pin vss [expr {[left casc0] - $rail_pin_lead}] $rail_y
hrail sub $rail_y [expr {[left ncopy] - $rail_lead}] [right vn]
rail_pin vss [expr {[left ncopy] - $rail_pin_lead}] $rail_y
set top [channel [expr {$ypn + 2.3}] {vref c0 c1 c2 c3 vcg pk nk vddl rb it vss rs w wb}]

# draw the PMOS row of the n-DAC periphery: fold mirror, VDD mirror, start-up switch and inverters
puts "drawing the fold mirror and start-up PMOS"
set ypp [expr {$top + $fold_w / 2.0 + 2.1}]
set entries {}
set index 0
foreach unit $fold_pattern {
    lappend entries [list [expr {$index ? 0.8 : 3}] fold$index sg13_hv_pmos [list w $fold_w l $fold_l]]
    incr index
}
lappend entries {2 pkd sg13_hv_pmos {w 2 l 2}} {1.5 psd sg13_hv_pmos {w 2 l 2}}
lappend entries [list 6 pp sg13_hv_pmos [list w 1 l 0.5 {*}$tiny]]
lappend entries [list 6 wp sg13_lv_pmos [list w 0.3 l 70 {*}$tiny]] [list 3 vp sg13_lv_pmos [list w 0.3 l 0.13 {*}$tiny]]
place_row $ypp 0 $entries
set index 0
foreach unit $fold_pattern {
    strip_pin [expr {$unit eq "D" ? "vref" : "y"}] fold$index 0
    strip_pin $hv_supply fold$index 1
    gate_pin vref fold$index 0
    incr index
}
strip_pin pk pkd 0
strip_pin $hv_supply pkd 1
gate_pin pk pkd 0
strip_pin vcg psd 0
strip_pin $hv_supply psd 1
gate_pin pk psd 0
set fold_bottom [expr {$ypp - $fold_w / 2.0 - 1.1}]
hrail hvwell $fold_bottom [expr {[left fold0] - $rail_lead}] [right psd]
rail_pin $hv_supply [expr {[left fold0] - $rail_pin_lead}] $fold_bottom
rect nwell [expr {[left fold0] - 2.4}] [expr {$fold_bottom - $well_margin}] [expr {[right psd] + $well_margin}] [expr {$ypp + $fold_w / 2.0 + $well_margin}]

# put the start-up switch in its own well on vcg, tied through its drain
set rail_y [expr {$ypp - $row_rail}]
tiny_drain_pin vcg pp 1.6
tiny_gate_pin wb pp
source_stub pp $rail_y
vrail hvwell [expr {[sx pp 0] - 1.6}] [expr {$ypp - 1.2}] [expr {$ypp + 0.6}]
hwire m1 $rail_y [expr {[sx pp 1] - 0.5}] [expr {[sx pp 1] + 1.5}] 0.26
rail_pin vddl [expr {[sx pp 1] + 1.3}] $rail_y
rect nwell [expr {[sx pp 0] - 2.6}] [expr {$ypp - 2.1}] [expr {[right pp] + 0.8}] [expr {$ypp + 1.3}]

# put the LV inverter PMOS on a VDDL well
foreach {name drain gate} {wp w vss vp wb w} {
    tiny_drain_pin $drain $name
    tiny_gate_pin $gate $name
    source_stub $name $rail_y
}
hrail well $rail_y [left wp] [expr {[right vp] + 2.0}]
rail_pin vddl [expr {[right vp] + 1.6}] $rail_y
rect nwell [expr {[left wp] - 1.2}] [expr {$rail_y - 0.6}] [expr {[right vp] + 2.8}] [expr {$ypp + 1.3}]
set top [channel [expr {$ypp + $fold_w / 2.0 + 1.2}] [list y vref $hv_supply pk vcg vddl wb vss w]]


# draw the n-DAC array: N_ref and the units in common centroid inside a ring of dummies
puts "drawing the n-DAC array"
set ndac_gap 1.32                                 ;# column gap: diffusion space beside the edge strips' pads
set ndac_tap [expr {min(0.55, $ndac_w / 2.0 - 0.42)}]   ;# via rows on a strip, 0.42 inside its ends
set npad [expr {$ndac_w / 2.0 + $gate_contact}]
set nrow_pitch [expr {2 * $npad + $gate_clear + 4 * $track_pitch}]
set nswitch_half [expr {($ndac_switch_l + $strip_gap) / 2.0}]
set nswitch_space 0.75                            ;# switch centre to its rail: half the diffusion and M1.e
set rail_w 1.5
set pass_x 3.0                                    ;# the middle row's sources pass the bottom row here
set rail_gap 0.6                                  ;# rail to the first select track
set ngate_jog 1.0                                 ;# switch gate drop, past its source strip

set ndac_cols [expr {[llength [lindex $ndac_pattern 0]] + 2}]
set ndac_rows [llength $ndac_pattern]
set ndac_pitch [snap [expr {[width $ndac_l 1] + $ndac_gap}]]
set ndac_x0 [expr {$rail_w + $array_margin}]
set ndac_right [expr {$ndac_x0 + $ndac_cols * $ndac_pitch}]
set unit_args [list w $ndac_w l $ndac_l]
set nswitch_args [list w $ndac_switch_w l $ndac_switch_l viasrc 0 viadrn 0 viagate 0]
proc ncol_x {col} { global ndac_pitch ndac_x0; return [snap [expr {$ndac_x0 + ($col + 0.5) * $ndac_pitch}]] }

# Rows 0 and 1 have their gate contacts and drains above the channel and row 2 below. Rows 0 and 1
# take their switches below the array and row 2 above. Every unit keeps its drain on the left.
set ngate_side {1 1 -1}
set nsource_side {-1 -1 1}
set nchannel {0 1 1}

# outward from a dummy row: its gate track, switch gate landing, switch, rail and select tracks
set nd_switch [expr {$npad + $gate_clear + $gate_stub + $ndac_switch_w / 2.0 + $gate_contact}]
set nd_rail [expr {$nd_switch + $nswitch_space}]
set nd_track [expr {$nd_rail + $rail_w + $rail_gap}]
foreach side {-1 1} { set nselect($side) {} }
foreach pattern $ndac_pattern source_side $nsource_side {
    foreach bit $pattern {
        if {$bit eq "E"} { continue }
        set net [expr {$bit eq "R" ? "vddl" : "n$bit"}]
        if {[lsearch -exact $nselect($source_side) $net] < 0} { lappend nselect($source_side) $net }
    }
}
foreach side {-1 1} { set nselect($side) [lsort $nselect($side)] }
set ndummy_y [list [snap [expr {$top + $array_margin + ([llength $nselect(-1)] - 1) * $track_pitch + $nd_track}]]]
set nrow_y {}
for {set row 0} {$row < $ndac_rows} {incr row} { lappend nrow_y [expr {[lindex $ndummy_y 0] + ($row + 1) * $nrow_pitch}] }
lappend ndummy_y [expr {[lindex $nrow_y end] + $nrow_pitch}]
foreach side {-1 1} dummy_y $ndummy_y {
    set index 0
    foreach net $nselect($side) {
        set ntrack($side,$net) [expr {$dummy_y + $side * ($nd_track + $index * $track_pitch)}]
        incr index
    }
}
foreach channel {0 1} {
    foreach bit {0 1 2 3} {
        set ctrack($channel,$bit) [expr {[lindex $nrow_y $channel] + $npad + $gate_clear + $bit * $track_pitch}]
    }
}

# draw the dummy rows, gate contacts outward
set ndummies 0
foreach y $ndummy_y out {-1 1} row {b t} {
    for {set col 0} {$col < $ndac_cols} {incr col} {
        set name nd_$row$col
        device $name sg13_lv_nmos [ncol_x $col] $y {*}$unit_args
        strips $name $y {0 1}
        gates $name $out {0}
        incr ndummies
    }
    track vss $y 0 [expr {$ndac_right + 1}]
    track vss [gy nd_${row}0 $out] 0 [gx nd_${row}[expr {$ndac_cols - 1}] 0]
}

# draw the unit rows
set ngroups {}
set nslots {}
foreach pattern $ndac_pattern row [range 0 [expr {$ndac_rows - 1}]] y $nrow_y \
    side $ngate_side source_side $nsource_side channel $nchannel {
    set inner [expr {$y + $side * $ndac_tap}]
    set outer [expr {$y - $side * $ndac_tap}]
    set dummy_y [lindex $ndummy_y [expr {$source_side < 0 ? 0 : 1}]]
    set switch_y [expr {$dummy_y + $source_side * $nd_switch}]
    set rail_edge [expr {$dummy_y + $source_side * $nd_rail}]
    # row 2 drops its drains into row 1's channel, one track pitch beside row 1's drops
    set drain_jog [expr {$side < 0 ? $track_pitch : 0}]
    set source_jog [expr {$source_side < 0 && $row > 0 ? -$pass_x : 0}]
    set col 0
    foreach bit [concat E $pattern E] {
        set name nu_$row$col
        set x [ncol_x $col]
        if {$bit eq "E"} {
            device $name sg13_lv_nmos $x $y {*}$unit_args
            incr ndummies
            if {$col > 0 && $col < $ndac_cols - 1} { lappend nslots $name }
            set pad [gy $name [expr {-$side}]]
            v2 [sx $name 0] $outer
            v2 [sx $name 1] $outer
            hwire m3 $outer [sx $name 0] [sx $name 1]
            v2 $x $pad
            vwire m3 $x $outer $pad
            v3 [sx $name 1] $outer
            drop [sx $name 1] $outer $dummy_y
            incr col
            continue
        }
        device $name sg13_lv_nmos $x $y {*}$unit_args [expr {$side > 0 ? "botc" : "topc"}] 0
        dict lappend ngroups $bit $name
        lappend nslots $name
        set gate_y($row) [gy $name]
        gates $name 1 {0}

        # drain to its bit's track, or to the gate track for N_ref
        set drain_x [sx $name 0]
        set drain_track [expr {$bit eq "R" ? [gy $name] : $ctrack($channel,$bit)}]
        if {$drain_jog == 0} {
            v23 $drain_x $inner
        } else {
            v2 $drain_x $inner
            hwire m3 $inner $drain_x [expr {$drain_x + $drain_jog}]
            v3 [expr {$drain_x + $drain_jog}] $inner
        }
        drop [expr {$drain_x + $drain_jog}] $inner $drain_track
        if {$bit ne "R"} { lappend creach($channel,$bit) [expr {$drain_x + $drain_jog}] }

        # source down or up to its switch beyond the dummy row, the switch's drain strip under it
        set source_x [sx $name 1]
        set pass [expr {$source_x + $source_jog}]
        if {$source_jog == 0} {
            v23 $source_x $outer
        } else {
            v2 $source_x $outer
            hwire m3 $outer $pass $source_x
            v3 $pass $outer
        }
        vwire m4 $pass $outer $switch_y
        v123 $pass $switch_y
        set switch nsw_$row$col
        device $switch sg13_lv_nmos [expr {$pass + $nswitch_half}] $switch_y {*}$nswitch_args \
            [expr {$source_side < 0 ? "botc" : "topc"}] 0
        vwire m1 [sx $switch 1] $switch_y $rail_edge
        switch_gate $switch [expr {-$source_side}] $ngate_jog $ntrack($source_side,[expr {$bit eq "R" ? "vddl" : "n$bit"}])
        incr col
    }
    track it $gate_y($row) 0 [ncol_x [expr {$ndac_cols - 2}]]
}
foreach key [lsort [array names creach]] {
    lassign [split $key ,] channel bit
    track c$bit $ctrack($channel,$bit) 0 [tcl::mathfunc::max {*}$creach($key)]
}
foreach side {-1 1} {
    foreach net $nselect($side) { track $net $ntrack($side,$net) 0 $ndac_right }
}

# Draw the return rails over the substrate ties, joined at the left before the trunk, so every unit
# and N_ref share the one via stack to vss.
foreach dummy_y $ndummy_y out {-1 1} {
    set inner [expr {$dummy_y + $out * $nd_rail}]
    set nrail_outer($out) [expr {$inner + $out * $rail_w}]
    set nrail_y($out) [expr {$inner + $out * $rail_w / 2.0}]
    hrail sub $nrail_y($out) $ndac_x0 [expr {$ndac_right - $tie_inset}]
    rect m1 0 $inner [expr {$ndac_right - $tie_inset}] $nrail_outer($out)
}
rect m1 0 $nrail_outer(-1) $rail_w $nrail_outer(1)
rail_trunk vss $nrail_y(-1) 0

set ndac_labels {R N_ref 0 {bit 0} 1 {bit 1} 2 {bit 2} 3 {bit 3}}
set nunits 0
dict for {bit names} $ngroups { incr nunits [llength $names] }
puts "n-DAC: $nunits units and $ndummies dummies"
set top [expr {[lindex $ndummy_y 1] + $nd_track + ([llength $nselect(1)] - 1) * $track_pitch + $edge_margin}]

# draw the trunks and label the ports
puts "drawing the trunks and ports"
foreach net $trunk_nets {
    if {[llength $trunk_y($net)] == 0} { error "trunk $net reaches no track" }
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [expr {max([tcl::mathfunc::max {*}$trunk_y($net)], $low + 1.0)}]
    vwire m4 $trunk_x($net) $low $high
    if {[lsearch -exact $ports $net] >= 0} {
        box values [um [expr {$trunk_x($net) - 0.15}]] [um [expr {$high - 0.15}]] [um [expr {$trunk_x($net) + 0.15}]] [um [expr {$high + 0.15}]]
        label $net c metal4
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}
foreach net [array names port_at] {
    lassign $port_at($net) x y layer
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c $layer
    port make [expr {[lsearch -exact $ports $net] + 1}]
}

report_centroids m-DAC $mgroups $mdac_labels $mslots
report_centroids n-DAC $ngroups $ndac_labels $nslots

select top cell
puts "writing core.gds"
gds write core
quit -noprompt
