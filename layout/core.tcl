# Current-copy core layout

# Unit arrays, two rows each, as bit numbers with R for N_ref, M for M1 and E for a dummy. A ring
# of dummies is added around each pattern.
set ndac_w 2
set ndac_l 20
set ndac_pattern {{3 2 3 R 0 1 3 2 3} {3 2 3 1 E R 3 2 3}}
set ndac_switch_type sg13_lv_nmos
set ndac_switch_w 0.5
set ndac_switch_l 0.13
set mdac_w 5
set mdac_l 2
set mdac_nf 16
set mdac_pattern {{2 1 M 2} {2 0 1 2}}
set mdac_switch_w 1
set mdac_switch_l 0.13
set mdac_switch_nf 2

# fold mirror units, D for P_d and O for P_o
set fold_w 8
set fold_l 6
set fold_pattern {O D O O D O}

# cascodes, one finger per unit of their bit
set cascode_w 2
set cascode_l 1

# source and n-well of every HV PMOS
set hv_supply vdd

set ports [list it n0 n1 n2 n3 ms0 ms1 ms2 g x d2 vg3 vg3m y vref ib_av $hv_supply vddl vss]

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

proc width {l nf} { return [expr {$nf * ($l + 0.38) + 0.3}] }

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

load core
box 0um 0um 0um 0um
set tiny {viasrc 0 viadrn 0 viagate 0 botc 0}

# draw the m-DAC array: M1 and the M2 units in common centroid inside a ring of dummies
puts "drawing the m-DAC array"
set unit_width [width $mdac_l $mdac_nf]
set unit_height [expr {$mdac_w + 0.74}]
set mdac_pitch [snap [expr {$unit_width + 1.5}]]
set mdac_cols [expr {[llength [lindex $mdac_pattern 0]] + 2}]
set mdac_right [expr {$mdac_cols * $mdac_pitch}]
set mdac_args [list w $mdac_w l $mdac_l nf $mdac_nf]
set switch_args [list w $mdac_switch_w l $mdac_switch_l nf $mdac_switch_nf conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set pad_y [expr {$mdac_w / 2.0 + 0.22}]
set last_strip $mdac_nf
set drain_strips [range 0 $last_strip 2]
set source_strips [range 1 $last_strip 2]
set finger_list [range 0 [expr {$mdac_nf - 1}]]
set switch_strip [expr {($mdac_nf / 2) - 1}]

proc mcol_x {col} { global mdac_pitch; return [snap [expr {($col + 0.5) * $mdac_pitch}]] }

# stack the rows: select tracks, rail, switches, dummies, units, channel, units, dummies, switches, rail, select tracks
set mtrack_nets {ms0 ms1 ms2 vddl}
set mrail0 3.2
set mswitch0 [expr {$mrail0 + 1.6}]
set mdummy0 [expr {$mswitch0 + 2.6 + $pad_y + 0.4}]
set mrow0 [snap [expr {$mdummy0 + $unit_height + 0.6}]]
set mrow1 [snap [expr {$mrow0 + 2 * $pad_y + 2.3}]]
set mdummy1 [snap [expr {$mrow1 + $unit_height + 0.6}]]
set mswitch1 [snap [expr {$mdummy1 + 2.6 + $pad_y + 0.4}]]
set mrail1 [expr {$mswitch1 + 1.6}]
set mchannel_x [expr {$mrow0 + $pad_y + 0.9}]
set mchannel_d2 [expr {$mrow0 + $pad_y + 1.6}]
foreach net $mtrack_nets index {0 1 2 3} {
    set mtrack0($net) [expr {$mrail0 - 0.9 - $index * 0.7}]
    set mtrack1($net) [expr {$mrail1 + 0.9 + $index * 0.7}]
}

# draw the dummy rows, every terminal on vss
foreach y [list $mdummy0 $mdummy1] side {-1 1} row {b t} {
    for {set col 0} {$col < $mdac_cols} {incr col} {
        set name md_$row$col
        device $name sg13_hv_nmos [mcol_x $col] $y {*}$mdac_args
        strips $name $y [range 0 $last_strip]
        gates $name $side $finger_list
    }
    track vss $y 0 [expr {$mdac_right + 1}]
    track vss [gy md_${row}0 $side] 0 [gx md_${row}[expr {$mdac_cols - 1}] [expr {$mdac_nf - 1}]]
}

# draw the unit rows
set mrow_y [list $mrow0 $mrow1]
foreach pattern $mdac_pattern row {0 1} {
    set y [lindex $mrow_y $row]
    set side [expr {$row == 0 ? 1 : -1}]
    set drain_y [expr {$y + $side * 1.6}]
    set source_y [expr {$y - $side * 1.6}]
    set drain_drop [expr {$row == 0 ? $mdac_nf / 2 : $mdac_nf / 2 + 2}]
    set col 0
    foreach bit [concat E $pattern E] {
        set name mu_$row$col
        set x [mcol_x $col]
        if {$bit eq "E"} {
            device $name sg13_hv_nmos $x $y {*}$mdac_args
            # Edge dummies carry the drain of the schematic's XMD1 (x) and XMD2 (d2).
            set edge_drain [expr {$row == 0 ? ($col == 0 ? "x" : "vss") : ($col == 0 ? "vss" : "d2")}]
            gates $name [expr {-$side}] $finger_list
            if {$edge_drain eq "vss"} {
                strips $name $source_y [range 0 $last_strip]
            } else {
                strips $name $source_y $source_strips
                strips $name $drain_y $drain_strips
                set net_y [expr {$edge_drain eq "x" ? $mchannel_x : $mchannel_d2}]
                v3 [sx $name $drain_drop] $drain_y
                drop [sx $name $drain_drop] $drain_y $net_y
            }
            set edge_x [expr {$col == 0 ? [sx $name 0] - 1.0 : [sx $name $last_strip] + 1.0}]
            vwire m3 $edge_x $source_y [gy $name [expr {-$side}]]
            hwire m3 $source_y $edge_x [sx $name [expr {$col == 0 ? 1 : $last_strip - 1}]]
            hwire m3 [gy $name [expr {-$side}]] $edge_x [gx $name [expr {$col == 0 ? 0 : $mdac_nf - 1}]]
            v3 $edge_x $source_y
            drop $edge_x $source_y [expr {$row == 0 ? $mdummy0 : $mdummy1}]
            incr col
            continue
        }

        # Contact the unit gates on the channel side only, to keep the wiring on g short.
        device $name sg13_hv_nmos $x $y {*}$mdac_args [expr {$row == 0 ? "botc" : "topc"}] 0
        set drain_net [expr {$bit eq "M" ? "x" : "d2"}]
        strips $name $drain_y $drain_strips
        strips $name $source_y $source_strips
        gates $name 1 $finger_list
        v3 [sx $name $drain_drop] $drain_y
        drop [sx $name $drain_drop] $drain_y [expr {$drain_net eq "x" ? $mchannel_x : $mchannel_d2}]

        # place the source switch beyond the dummy row
        set switch_y [expr {$row == 0 ? $mswitch0 : $mswitch1}]
        set rail_y [expr {$row == 0 ? $mrail0 : $mrail1}]
        set xs [expr {[sx $name $switch_strip] + 0.51}]
        set switch sw_$row$col
        if {$row == 0} {
            device $switch sg13_lv_nmos $xs $switch_y {*}$switch_args botc 0
        } else {
            device $switch sg13_lv_nmos $xs $switch_y {*}$switch_args topc 0
        }
        set s0 [sx $switch 0]
        set s2 [sx $switch 2]
        set bar_offset [expr {min(0.5, $mdac_switch_w / 2.0 - 0.25)}]
        set bar_y [expr {$row == 0 ? $switch_y + $bar_offset : $switch_y - $bar_offset}]
        v1 $s0 $bar_y
        v1 $s2 $bar_y
        hwire m2 $bar_y $s0 $s2 0.4
        v23 $s0 $bar_y
        v3 $s0 $source_y
        vwire m4 $s0 $bar_y $source_y
        vwire m1 [sx $switch 1] $switch_y $rail_y
        set gate_pad [gy $switch]
        set gate_y [expr {$row == 0 ? $switch_y + 2.0 : $switch_y - 2.0}]
        vwire m1 [sx $switch 1] [expr {$gate_pad + ($row == 0 ? 0.15 : -0.15)}] $gate_y
        v1 [sx $switch 1] $gate_y
        v2 [sx $switch 1] $gate_y
        hwire m3 $gate_y [sx $switch 1] [expr {[sx $switch 1] + 1.2}]
        v3 [expr {[sx $switch 1] + 1.2}] $gate_y
        set select_net [expr {$bit eq "M" ? "vddl" : "ms$bit"}]
        set track_y [expr {$row == 0 ? $mtrack0($select_net) : $mtrack1($select_net)}]
        drop [expr {[sx $switch 1] + 1.2}] $gate_y $track_y
        incr col
    }
    track g [gy mu_${row}1] 0 [gx mu_${row}[expr {$mdac_cols - 2}] [expr {$mdac_nf - 1}]]
}

# finish the channel, the rails and the select tracks
track x $mchannel_x 0 [mcol_x 3]
track d2 $mchannel_d2 0 $mdac_right
foreach y [list $mrail0 $mrail1] {
    hrail sub $y 0 $mdac_right
    rail_trunk vss $y 0
}
foreach net $mtrack_nets {
    track $net $mtrack0($net) 0 $mdac_right
    track $net $mtrack1($net) 0 $mdac_right
}
set top [expr {$mtrack1(vddl) + 0.4}]

# draw A_v and M3 in one row: M3, the input pair and tail, the followers, the PMOS load and bias copies
puts "drawing A_v and M3"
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
hrail hvsub [expr {$yav - 4.2}] [expr {[left m3dev] - 1.4}] [right tailm]
rail_pin vss [expr {[left m3dev] - 1.0}] [expr {$yav - 4.2}]

# tie each follower's own well to its source
foreach name {fx fd} source {xs ds} input {x d2} {
    strip_pin vss $name 0
    strip_pin $source $name 1
    gate_pin $input $name 0
    set tap_x [expr {[sx $name 1] + 1.2}]
    vrail hvwell $tap_x [expr {$yav - 1.5}] [expr {$yav + 1.5}]
    hwire m1 $yav [sx $name 1] $tap_x
    rect nwell [expr {[left $name] - 0.9}] [expr {$yav - 3.0}] [expr {$tap_x + 1.0}] [expr {$yav + 3.0}]
}

# interdigitate the mirror load as P1 P2 P2 P1 and connect the bias copies
foreach {net k} {xs 0 $hv_supply 1 ib_av 2} { strip_pin [subst $net] pbx $k }
foreach {net k} {nt 0 $hv_supply 1 ds 2} { strip_pin [subst $net] ptd $k }
foreach name {pbx ptd} { foreach k {0 1} { gate_pin ib_av $name $k } }
foreach {net k} {nd 0 $hv_supply 1 vg3 2 $hv_supply 3 nd 4} { strip_pin [subst $net] load $k }
foreach k {0 1 2 3} { gate_pin nd load $k }
hrail hvwell [expr {$yav - 2.4}] [expr {[left pbx] - 1.4}] [right load]
rail_pin $hv_supply [expr {[left pbx] - 1.0}] [expr {$yav - 2.4}]
rect nwell [expr {[left pbx] - 2.4}] [expr {$yav - 3.4}] [expr {[right load] + 1.0}] [expr {$yav + 2.2}]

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
set rail_y [expr {$ypn - 1.8}]
foreach {name drain gate} {wn w it ss rs wb vn wb w} {
    tiny_drain_pin $drain $name
    tiny_gate_pin $gate $name
    source_stub $name $rail_y
}
hrail hvsub $rail_y [expr {[left casc0] - 1.4}] [right mrep]
rail_pin vss [expr {[left casc0] - 1.0}] $rail_y
hrail sub $rail_y [expr {[left ncopy] - 1.4}] [right vn]
rail_pin vss [expr {[left ncopy] - 1.0}] $rail_y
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
hrail hvwell $fold_bottom [expr {[left fold0] - 1.4}] [right psd]
rail_pin $hv_supply [expr {[left fold0] - 1.0}] $fold_bottom
rect nwell [expr {[left fold0] - 2.4}] [expr {$fold_bottom - 1.0}] [expr {[right psd] + 1.0}] [expr {$ypp + $fold_w / 2.0 + 1.0}]

# put the start-up switch in its own well on vcg, tied through its drain
set rail_y [expr {$ypp - 1.8}]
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
set ndac_pitch [expr {$ndac_l + 2.0}]
set ndac_cols [expr {[llength [lindex $ndac_pattern 0]] + 2}]
set ndac_right [expr {$ndac_cols * $ndac_pitch}]
set unit_args [list w $ndac_w l $ndac_l]
set nswitch_args [list w $ndac_switch_w l $ndac_switch_l viasrc 0 viadrn 0 viagate 0]
set npad [expr {$ndac_w / 2.0 + 0.22}]
set nslot [expr {min(0.55, $ndac_w / 2.0 - 0.42)}]
proc ncol_x {col} { global ndac_pitch; return [snap [expr {($col + 0.5) * $ndac_pitch}]] }

set ntrack_nets {n0 n1 n2 n3 vddl}
set nbase [expr {$top + 1.0}]
set nrail0 [expr {$nbase + 3.7}]
set nswitch0 [expr {$nrail0 + 1.0}]
set ndummy0 [expr {$nswitch0 + 3.3}]
set nrow0 [snap [expr {$ndummy0 + $ndac_w + 1.34}]]
set nrow1 [snap [expr {$nrow0 + 2 * $npad + 3.7}]]
set ndummy1 [snap [expr {$nrow1 + $ndac_w + 1.34}]]
set nswitch1 [expr {$ndummy1 + 3.3}]
set nrail1 [expr {$nswitch1 + 1.0}]
foreach net $ntrack_nets index {0 1 2 3 4} {
    set ntrack0($net) [expr {$nbase + $index * 0.7}]
    set ntrack1($net) [expr {$nrail1 + 0.9 + $index * 0.7}]
}
foreach bit {0 1 2 3} { set ctrack(c$bit) [expr {$nrow0 + $npad + 0.9 + $bit * 0.7}] }

foreach y [list $ndummy0 $ndummy1] side {-1 1} row {b t} {
    for {set col 0} {$col < $ndac_cols} {incr col} {
        set name nd_$row$col
        device $name sg13_lv_nmos [ncol_x $col] $y {*}$unit_args
        strips $name $y {0 1}
        gates $name $side {0}
    }
    track vss $y 0 [expr {$ndac_right + 1}]
    track vss [gy nd_${row}0 $side] 0 [gx nd_${row}[expr {$ndac_cols - 1}] 0]
}

set nrow_y [list $nrow0 $nrow1]
foreach pattern $ndac_pattern row {0 1} {
    set y [lindex $nrow_y $row]
    set side [expr {$row == 0 ? 1 : -1}]
    set inner [expr {$y + $side * $nslot}]
    set outer [expr {$y - $side * $nslot}]
    set col 0
    foreach bit [concat E $pattern E] {
        set name nu_$row$col
        if {$bit eq "E"} {
            device $name sg13_lv_nmos [ncol_x $col] $y {*}$unit_args
        } else {
            device $name sg13_lv_nmos [ncol_x $col] $y {*}$unit_args [expr {$row == 0 ? "botc" : "topc"}] 0
        }
        set drain_x [sx $name 0]
        set source_x [sx $name 1]
        if {$bit eq "E"} {
            set pad [gy $name [expr {-$side}]]
            v2 $drain_x $outer
            v2 $source_x $outer
            hwire m3 $outer $drain_x $source_x
            v2 [ncol_x $col] $pad
            vwire m3 [ncol_x $col] $outer $pad
            v3 $source_x $outer
            drop $source_x $outer [expr {$row == 0 ? $ndummy0 : $ndummy1}]
            incr col
            continue
        }
        set drain_net [expr {$bit eq "R" ? "it" : "c$bit"}]
        set drain_track [expr {$bit eq "R" ? [gy $name] : $ctrack($drain_net)}]
        gates $name 1 {0}
        if {$row == 0} {
            v23 $drain_x $inner
            drop $drain_x $inner $drain_track
        } else {
            v2 $drain_x $inner
            hwire m3 $inner $drain_x [expr {$drain_x + 0.7}]
            v3 [expr {$drain_x + 0.7}] $inner
            drop [expr {$drain_x + 0.7}] $inner $drain_track
        }

        # place the source switch beyond the dummy row, its drain under the unit's source strip
        set switch_y [expr {$row == 0 ? $nswitch0 : $nswitch1}]
        set rail_y [expr {$row == 0 ? $nrail0 : $nrail1}]
        set switch nsw_$row$col
        if {$row == 0} {
            device $switch $ndac_switch_type [expr {$source_x + 0.255}] $switch_y {*}$nswitch_args botc 0
        } else {
            device $switch $ndac_switch_type [expr {$source_x + 0.255}] $switch_y {*}$nswitch_args topc 0
        }
        v23 $source_x $outer
        v123 $source_x $switch_y
        vwire m4 $source_x $outer $switch_y
        vwire m1 [sx $switch 1] $switch_y $rail_y
        set gate_pad [gy $switch]
        set gate_y [expr {$row == 0 ? $switch_y + 1.3 : $switch_y - 1.3}]
        vwire m1 [gx $switch 0] [expr {$gate_pad + ($row == 0 ? 0.15 : -0.15)}] $gate_y
        v1 [gx $switch 0] $gate_y
        v2 [gx $switch 0] $gate_y
        hwire m3 $gate_y [gx $switch 0] [expr {[gx $switch 0] + 1.0}]
        v3 [expr {[gx $switch 0] + 1.0}] $gate_y
        set select_net [expr {$bit eq "R" ? "vddl" : "n$bit"}]
        set track_y [expr {$row == 0 ? $ntrack0($select_net) : $ntrack1($select_net)}]
        drop [expr {[gx $switch 0] + 1.0}] $gate_y $track_y
        incr col
    }
    track it [gy nu_${row}1] 0 [ncol_x [expr {$ndac_cols - 2}]]
}
foreach net {c0 c1 c2 c3} { track $net $ctrack($net) 0 [ncol_x [expr {$ndac_cols - 2}]] }
foreach y [list $nrail0 $nrail1] {
    hrail sub $y 0 $ndac_right
    rail_trunk vss $y 0
}
foreach net $ntrack_nets {
    track $net $ntrack0($net) 0 $ndac_right
    track $net $ntrack1($net) 0 $ndac_right
}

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

select top cell
puts "writing core.gds"
gds write core
quit -noprompt
