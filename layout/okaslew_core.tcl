# DRAWING PRIMITIVES
# Coordinates are in um. Magic's internal unit here is 5 nm.
snap internal

proc coord {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [coord [expr {min($x1,$x2)}]] [coord [expr {min($y1,$y2)}]] \
        [coord [expr {max($x1,$x2)}]] [coord [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width/2.0}] $x2 [expr {$y + $width/2.0}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width/2.0}] $y1 [expr {$x + $width/2.0}] $y2
}

# VIAS
# A via alone: its two metals reach 0.03 um past the cut along y.
array set lower {via1 metal1 via2 metal2 via3 metal3}
array set upper {via1 metal2 via2 metal3 via3 metal4}
array set cut {via1 0.26 via2 0.28 via3 0.32}

proc via {layer x y} {
    global lower upper cut
    set half [expr {$cut($layer)/2.0}]
    set reach [expr {$half + 0.03}]
    rect $lower($layer) [expr {$x-$half}] [expr {$y-$reach}] [expr {$x+$half}] [expr {$y+$reach}]
    rect $upper($layer) [expr {$x-$half}] [expr {$y-$reach}] [expr {$x+$half}] [expr {$y+$reach}]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# A stack from a metal up to metal4. Pads of 0.4 by 0.62 um meet the
# minimum-area rules of metal2 to metal4.
array set stack_vias {metal1 {via1 via2 via3} metal2 {via2 via3} metal3 {via3} metal4 {}}

proc stack {from x y} {
    global stack_vias lower upper cut
    foreach layer $stack_vias($from) {
        foreach metal [list $lower($layer) $upper($layer)] {
            if {$metal eq "metal1"} {
                rect $metal [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            } else {
                rect $metal [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
            }
        }
        set half [expr {$cut($layer)/2.0}]
        rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
}

# DEVICES
proc nearest_first {places x} {
    set sorted [lsort -real -index 1 [lmap place $places {list $place [expr {abs($place - $x)}]}]]
    return [lmap pair $sorted {lindex $pair 0}]
}
# Each device is one of the kit's generated cells with its own guard
# ring. The straps join its gate pads on metal1 and bring its even
# diffusion columns (the outer ones) down to a metal2 bar below it and
# its odd columns up to a bar above it. The gate is reached on the right
# of the device and the guard ring (the body) on the left.
proc device {name kind w l nf x bottom args} {
    global devices
    box 0 0 0 0
    magic::gencell sky130::$kind $name w $w l $l nf $nf guard 1 viagb 100 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set y [expr {$bottom + ($y2-$y1)*0.0025}]
    move [coord [expr {$x - ($x1+$x2)*0.0025}]] [coord [expr {$y - ($y1+$y2)*0.0025}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    set x1 [expr {$x1*0.005}]; set y1 [expr {$y1*0.005}]
    set x2 [expr {$x2*0.005}]; set y2 [expr {$y2*0.005}]

    set pitch [expr {$l + 0.29}]
    set half_w [expr {$w/2.0}]
    set left [expr {$x - $nf/2.0*$pitch}]
    set right [expr {$x + $nf/2.0*$pitch}]
    set gate_y [expr {$y + $half_w + 0.275}]
    set odd_y [expr {$y2 + 0.4}]
    set even_y [expr {$y1 - 0.4}]
    set body_y [expr {$y1 + 0.265}]

    rect metal1 [expr {$left+0.2}] [expr {$gate_y-0.115}] [expr {$x2+0.65}] [expr {$gate_y+0.115}]
    # Short gates take their poly contacts at the top and the bottom in
    # turn, so the bottom bar is joined to the top one at the right.
    rect metal1 [expr {min($left+0.2, $x-0.3)}] [expr {$y-$half_w-0.16}] \
        [expr {$x2+0.565}] [expr {$y-$half_w-0.39}]
    rect metal1 [expr {$x2+0.335}] [expr {$y-$half_w-0.39}] [expr {$x2+0.565}] $gate_y
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$left + $i*$pitch}]
        via via1 $column $y
        if {$i % 2 == 0} {
            vwire metal2 $column $y $even_y 0.14
        } else {
            vwire metal2 $column $y $odd_y 0.14
        }
    }
    hwire metal2 $even_y [expr {$x1+0.3}] [expr {$x2-0.3}] 0.26
    hwire metal2 $odd_y [expr {$x1+0.3}] [expr {$x2-0.3}] 0.26
    rect metal1 [expr {$x1-0.65}] [expr {$body_y-0.115}] [expr {$x1+0.4}] [expr {$body_y+0.115}]

    # Each terminal lists the places where it can be reached, best
    # first: the bars on a column of their own parity nearest the middle,
    # the gate further right along its bar and the body further left.
    set odd_columns {}
    set even_columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$left + $i*$pitch}]
        if {$i % 2} {lappend odd_columns $column} else {lappend even_columns $column}
    }
    set odd_columns [nearest_first $odd_columns $x]
    set even_columns [nearest_first $even_columns $x]
    lappend odd_columns [expr {$x1-0.45}]
    lappend even_columns [expr {$x2+0.45}]
    set gate_places {}
    set body_places {}
    foreach step {0 0.8} {
        lappend gate_places [expr {$x2+0.45+$step}]
        lappend body_places [expr {$x1-0.45-$step}]
    }
    set devices($name) [dict create x $x y $y x1 $x1 y1 $y1 x2 $x2 y2 $y2 pitch $pitch \
        gate [list metal1 $gate_places $gate_y] \
        odd [list metal2 $odd_columns $odd_y] \
        even [list metal2 $even_columns $even_y] \
        body [list metal1 $body_places $body_y]]
    return $devices($name)
}

# ROUTING
# Nets run on metal3 tracks in horizontal channels between the rows of
# devices, one track a net in each channel that it uses, in the order the
# channel lists them. Every terminal reaches its track on a metal4 jog
# straight above or below its access point, and a net that uses several
# channels joins them on a metal4 spine at the side of the core.
set track_pitch 1.0

proc channel {name bottom nets} {
    global channels track_pitch
    set index 0
    foreach net $nets {
        dict set channels $name $net [expr {$bottom + 0.6 + $index*$track_pitch}]
        incr index
    }
    return [expr {$bottom + 1.2 + ([llength $nets]-1)*$track_pitch}]
}

proc track_y {channel net} {
    global channels
    if {![dict exists $channels $channel $net]} {
        error "layout: net $net has no track in channel $channel"
    }
    return [dict get $channels $channel $net]
}

proc reach {channel net x} {
    global spans
    set key [list $channel $net]
    if {[info exists spans($key)]} {
        lassign $spans($key) low high
        set spans($key) [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
    } else {
        set spans($key) [list $x $x]
    }
}

# The first place whose jog clears every jog drawn so far is taken. A
# gate or body reached further out gets its metal1 bar extended.
set jogs {}

proc clear_of_jogs {x low high} {
    global jogs
    foreach jog $jogs {
        lassign $jog other other_low other_high
        if {abs($x - $other) < 0.75 && $low < $other_high + 0.7 && $high > $other_low - 0.7} {
            return 0
        }
    }
    return 1
}

proc connect {name terminal net channel} {
    global devices jogs
    lassign [dict get $devices($name) $terminal] layer places y
    set target [track_y $channel $net]
    set low [expr {min($y, $target)}]
    set high [expr {max($y, $target)}]
    set chosen {}
    foreach x $places {
        if {[clear_of_jogs $x $low $high]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq {}} {
        set near {}
        foreach jog $jogs {
            if {abs([lindex $jog 0] - [lindex $places 0]) < 3} { lappend near $jog }
        }
        error "layout: no clear place for $name $terminal ($net) at $places, $low to $high; near: $near"
    }
    set x $chosen
    set first [lindex $places 0]
    if {$terminal in {gate body} && $x != $first} {
        hwire metal1 $y $first $x 0.23
    }
    # A bar reached past the end of the device is carried out to it
    if {$terminal in {odd even} && $x == [lindex $places end] && [llength $places] > 1} {
        hwire metal2 $y [dict get $devices($name) x] $x 0.26
    }
    stack $layer $x $y
    vwire metal4 $x $y $target
    stack metal3 $x $target
    lappend jogs [list $x $low $high]
    reach $channel $net $x
}

# A jog from any point on metal1 to metal3 down to a track
proc tap {layer x y net channel} {
    set target [track_y $channel $net]
    stack $layer $x $y
    vwire metal4 $x $y $target
    stack metal3 $x $target
    reach $channel $net $x
}

proc spine {net x channel_list} {
    set ys {}
    foreach channel $channel_list {
        set y [track_y $channel $net]
        lappend ys $y
        stack metal3 $x $y
        reach $channel $net $x
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    global jogs
    lappend jogs [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc draw_tracks {} {
    global spans
    foreach key [array names spans] {
        lassign $key channel net
        lassign $spans($key) low high
        hwire metal3 [track_y $channel $net] [expr {$low-0.2}] [expr {$high+0.2}] 0.62
    }
}

# PORTS
proc port_label {net channel x} {
    set y [track_y $channel $net]
    reach $channel $net $x
    box [coord [expr {$x-0.1}]] [coord [expr {$y-0.1}]] [coord [expr {$x+0.1}]] [coord [expr {$y+0.1}]]
    label $net FreeSans 0.2um 0 0 0 c metal3
    port make
}

# PASSIVES
# Cc: the top plate is the metal4 over the cap, the bottom plate comes
# up on a metal4 strip at the right edge.
# A generated cell centred on x y; returns its box in um
proc centred {name kind x y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [coord [expr {$x - ($x1+$x2)*0.0025}]] [coord [expr {$y - ($y1+$y2)*0.0025}]]
    set result [lmap value [box values] {expr {$value*0.005}}]
    select clear
    return $result
}

proc mim {name w l x y} {
    global devices
    lassign [centred $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l] x1 y1 x2 y2
    set devices($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        top [list metal4 [list [expr {$x1+1.0}]] [expr {($y1+$y2)/2.0}]] \
        bottom [list metal4 [list [expr {$x2-0.36}]] [expr {$y1+0.3}]]]
    return $devices($name)
}

# Rz: a straight res_high_po with a contact head at each end
proc resistor {name w l x y} {
    global devices
    lassign [centred $name sky130_fd_pr__res_high_po_1p41 $x $y w $w l $l guard 1 viagb 100] x1 y1 x2 y2
    set head [expr {$l/2.0 + 1.0}]
    set body_y [expr {$y1 + 0.265}]
    rect metal1 [expr {$x1-0.65}] [expr {$body_y-0.115}] [expr {$x1+0.4}] [expr {$body_y+0.115}]
    set devices($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        end_top [list metal1 [list $x] [expr {$y + $head}]] \
        end_bottom [list metal1 [list $x] [expr {$y - $head}]] \
        body [list metal1 [list [expr {$x1-0.45}] [expr {$x1-1.25}]] $body_y]]
    return $devices($name)
}


# FLOORPLAN
# Rows from the bottom. Each device is name, kind, w (a finger), l, nf,
# then the nets of its gate, odd columns, even columns and body. A
# device split into pieces sums to the schematic's width in LVS. Pieces
# named _a and _b of one pair sit as A B B A about a common centre.
proc pieces {base count kind w l nf gate odd even body} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [list ${base}_$i $kind $w $l $nf $gate $odd $even $body]
    }
    return $result
}

# The rising detector compares INP against INN, the falling one INN
# against INP. Its short-L device (_a) and long-L device (_b) sit A B B A,
# each folded into fingers so that the detector's row stays low.
proc detector_pair {side plus minus mirp mirn tail} {
    list \
        [list mina1_$side pfet_01v8_lvt 3.75 0.35 4 $plus $mirp $tail VDD] \
        [list minb1_$side pfet_01v8_lvt 3.25 0.52 3 $minus $mirn $tail VDD] \
        [list minb2_$side pfet_01v8_lvt 3.25 0.52 3 $minus $mirn $tail VDD] \
        [list mina2_$side pfet_01v8_lvt 3.75 0.35 4 $plus $mirp $tail VDD]
}

set up {Z_U MIRP_U MIRN_U PM_U N1_U N2_U UP UP_B TAIL_U}
set dn {Z_D MIRP_D MIRN_D PM_D N1_D N2_D DN DN_B TAIL_D}

# Each detector is one row: its tail source and power-down switch, its
# pair, then its loads and inverters in the order that keeps each slow
# inner net's terminals together. Those nets move on 1 to 3 uA, so they
# are local nets (below) rather than channel tracks. The tail source and
# the power-down switch take TAIL on their even columns, so that all of
# TAIL lies in the channel below the row with the pair's sources.
proc detector_row {side plus minus z mirp mirn pm n1 n2 fire fire_b tail} {
    concat \
        [list [list mpdtail_$side nfet_01v8 0.42 0.15 1 PD VSS $tail VSS] \
              [list mtail_$side pfet_01v8 3.33 1 6 PDET VDD $tail VDD]] \
        [detector_pair $side $plus $minus $mirp $mirn $tail] \
        [list \
            [list mdiodep_$side nfet_01v8_lvt 1.5 0.5 1 $mirp $mirp VSS VSS] \
            [list mdioden_$side nfet_01v8_lvt 2 0.5 1 $mirn $mirn VSS VSS] \
            [list mturn_$side nfet_01v8_lvt 2 0.5 1 $mirn $pm VSS VSS] \
            [list msink_$side nfet_01v8_lvt 1.5 0.5 2 $mirp $z VSS VSS] \
            [list mpdiode_$side pfet_01v8 2 0.5 1 $pm $pm VDD VDD] \
            [list mpull_$side pfet_01v8 2 0.5 2 $pm $z VDD VDD] \
            [list mpdz_$side nfet_01v8 0.42 0.15 1 PD $z VSS VSS] \
            [list minv1n_$side nfet_01v8 0.42 0.15 1 $z $n1 VSS VSS] \
            [list minv1p_$side pfet_01v8 1.68 0.15 1 $z $n1 VDD VDD] \
            [list mfiren_$side nfet_01v8 2 0.15 1 $n1 $fire VSS VSS] \
            [list mfirep_$side pfet_01v8 4 0.15 1 $n1 $fire VDD VDD] \
            [list minv2n_$side nfet_01v8 0.42 0.15 1 $n1 $n2 VSS VSS] \
            [list minv2p_$side pfet_01v8 0.84 0.15 1 $n1 $n2 VDD VDD] \
            [list mfirebn_$side nfet_01v8 2 0.15 1 $n2 $fire_b VSS VSS] \
            [list mfirebp_$side pfet_01v8 4 0.15 1 $n2 $fire_b VDD VDD]]
}

set rows [list \
    [concat \
        [list {m2 nfet_01v8 4 1 45 X OUT VSS VSS}] \
        [pieces msink_dn_a 1 nfet_01v8 0.5 0.5 50 NBD SINK_DN VSS VSS]] \
    [concat \
        [list {mmirx_1 nfet_01v8 2 2 2 G SX VSS VSS} {mmird_1 nfet_01v8 2 2 2 G SD VSS VSS} \
              {mmird_2 nfet_01v8 2 2 2 G SD VSS VSS} {mmirx_2 nfet_01v8 2 2 2 G SX VSS VSS} \
              {mcasx_1 nfet_01v8 2 0.5 1 NCAS X SX VSS} {mcasd_1 nfet_01v8 2 0.5 1 NCAS G SD VSS} \
              {mcasd_2 nfet_01v8 2 0.5 1 NCAS G SD VSS} {mcasx_2 nfet_01v8 2 0.5 1 NCAS X SX VSS} \
              {mgoff nfet_01v8 0.42 0.15 1 PD G VSS VSS}] \
        [pieces msink_dn_b 1 nfet_01v8 0.5 0.5 50 NBD SINK_DN VSS VSS]] \
    [concat \
        [pieces msink_dn_c 2 nfet_01v8 0.5 0.5 50 NBD SINK_DN VSS VSS] \
        [list {mswitch_sink_up nfet_01v8 2 0.15 1 UP MILLER SINK_UP VSS} \
              {mswitch_sink_dn nfet_01v8 4 0.15 1 DN OUT SINK_DN VSS}]] \
    [concat \
        [pieces msink_dn_d 1 nfet_01v8 0.5 0.5 50 NBD SINK_DN VSS VSS] \
        [pieces msink_up 2 nfet_01v8 0.5 0.5 40 NBU SINK_UP VSS VSS]] \
    [list {mdecap_nbu nfet_01v8_lvt 8 2 5 NBU VSS VSS VSS} {mdecap_nbd nfet_01v8_lvt 8 2 5 NBD VSS VSS VSS}] \
    [detector_row u INP INN {*}$up] \
    [detector_row d INN INP {*}$dn] \
    [concat \
        [list {pair_dl pfet_01v8_lvt 7.14 0.35 1 VDD VDD VDD VDD} \
              {pair_a1 pfet_01v8_lvt 7.14 0.35 7 INP SX TAIL VDD} {pair_b1 pfet_01v8_lvt 7.14 0.35 7 INN SD TAIL VDD} \
              {pair_b2 pfet_01v8_lvt 7.14 0.35 7 INN SD TAIL VDD} {pair_a2 pfet_01v8_lvt 7.14 0.35 7 INP SX TAIL VDD} \
              {pair_dr pfet_01v8_lvt 7.14 0.35 1 VDD VDD VDD VDD}]] \
    [list {mtail pfet_01v8 3.33 1 16 PTAIL TAIL VDD VDD} \
          {mfoldx_1 pfet_01v8 1 2 4 PFOLD X VDD VDD} {mfoldd_1 pfet_01v8 1 2 4 PFOLD G VDD VDD} \
          {mfoldd_2 pfet_01v8 1 2 4 PFOLD G VDD VDD} {mfoldx_2 pfet_01v8 1 2 4 PFOLD X VDD VDD}] \
    [list {mload2 pfet_01v8 3.33 1 36 PLOAD2 OUT VDD VDD} {mpark pfet_01v8 0.42 15 1 PDB X VDD VDD} \
          {mswitch_source_up pfet_01v8 5 0.15 2 UP_B OUT SOURCE_UP VDD} \
          {mswitch_source_dn pfet_01v8 4 0.15 1 DN_B MILLER SOURCE_DN VDD}] \
    [pieces msource_up_a 2 pfet_01v8 1 0.5 55 PBU SOURCE_UP VDD VDD] \
    [pieces msource_up_b 2 pfet_01v8 1 0.5 55 PBU SOURCE_UP VDD VDD] \
    [concat \
        [pieces msource_dn 2 pfet_01v8 1 0.5 45 PBD SOURCE_DN VDD VDD] \
        [list {mdecap_pbu pfet_01v8_lvt 8 2 4 PBU VDD VDD VDD} {mdecap_pbd pfet_01v8_lvt 8 2 4 PBD VDD VDD VDD}]] \
    [list {mdecap_pload2 pfet_01v8_lvt 8 2 8 PLOAD2 VDD VDD VDD}] \
]


# Terminals of the passives and the channel below them that they use
set passive_nets {X VSS OUT MILLER UP DN UP_B DN_B PBU PBD NBU NBD}

set ports {VDD VSS INP INN OUT X SX SD PD PDB PTAIL PFOLD NCAS PLOAD2 PDET PBU PBD NBU NBD}

# LOCAL NETS
# A local net is a metal3 strap in a band just above its row, reached by
# a metal2 riser from each terminal (a gate through a via1 on its bar).
# Straps whose spans overlap take different levels of the band. Its
# terminals must be gates or odd columns of one row.
set local_nets {Z_U MIRP_U MIRN_U PM_U N1_U N2_U Z_D MIRP_D MIRN_D PM_D N1_D N2_D}
set band_gap 0.9
set level_pitch 1.0

# CHANNEL NETS
# A row's gates and odd columns go up to the channel above it, its even
# columns and bodies down to the channel below. In each channel the nets
# of the row below take the lower tracks and those of the row above the
# upper ones, so that jogs from the two sides seldom overlap.
set count [llength $rows]
for {set i 0} {$i <= $count} {incr i} {
    set from_below($i) {}
    set from_above($i) {}
}
for {set i 0} {$i < $count} {incr i} {
    foreach item [lindex $rows $i] {
        lassign $item name kind w l nf gate odd even body
        foreach net [list $even $body] {
            if {$net in $local_nets} { error "layout: local net $net on a lower terminal of $name" }
            lappend from_above($i) $net
        }
        foreach net [list $gate $odd] {
            if {$net ni $local_nets} { lappend from_below([expr {$i+1}]) $net }
        }
    }
}
lappend from_below($count) {*}$passive_nets
for {set i 0} {$i <= $count} {incr i} {
    set below [lsort -unique $from_below($i)]
    set above [lsort -unique $from_above($i)]
    set channel_nets($i) {}
    foreach net $below { if {$net ni $above} { lappend channel_nets($i) $net } }
    foreach net $below { if {$net in $above} { lappend channel_nets($i) $net } }
    foreach net $above { if {$net ni $below} { lappend channel_nets($i) $net } }
}

# Levels for the row's local nets, greedily from the lowest, with 1.5 um
# kept between straps on one level. Returns the row's new top.
proc local_band {row row_top} {
    global rows devices local_nets local_terminals strap_y band_gap level_pitch
    set spans {}
    set tallest -1e9
    foreach item [lindex $rows $row] {
        lassign $item name kind w l nf gate odd
        set tallest [expr {max($tallest, [dict get $devices($name) y2])}]
        foreach terminal {gate odd} net [list $gate $odd] {
            if {$net ni $local_nets} { continue }
            lassign [dict get $devices($name) $terminal] layer places y
            lappend local_terminals($net) [list $name $terminal]
            set x [lindex $places 0]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    if {[dict size $spans] == 0} { return $row_top }
    set base [expr {$tallest + 0.4 + $band_gap}]
    set ends {}
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    foreach pair $order {
        set net [lindex $pair 0]
        lassign [dict get $spans $net] low high
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $low - 1.5} { incr level }
        if {$level == [llength $ends]} { lappend ends $high } else { lset ends $level $high }
        set strap_y($net) [expr {$base + $level*$level_pitch}]
    }
    return [expr {max($row_top, $base + ([llength $ends]-1)*$level_pitch + 0.8)}]
}

# PLACEMENT
drc off
cellname rename (UNNAMED) okaslew_core
load okaslew_core
set channels [dict create]
set device_gap 2.8

set top [channel ch0 0 $channel_nets(0)]
for {set i 0} {$i < $count} {incr i} {
    set x 0
    set base [expr {$top + 0.75}]
    set row_top $top
    foreach item [lindex $rows $i] {
        lassign $item name kind w l nf
        set estimate [expr {$nf*($l + 0.29) + 1.6}]
        set d [device $name sky130_fd_pr__$kind $w $l $nf [expr {$x + $estimate/2.0}] $base]
        set x [expr {[dict get $d x2] + $device_gap}]
        set row_top [expr {max($row_top, [dict get $d y2] + 1.01)}]
    }
    set row_top [local_band $i $row_top]
    set top [channel ch[expr {$i+1}] $row_top $channel_nets([expr {$i+1}])]
}

# PASSIVES
# Rz and Cc beside each other, Rz's top head joined to Cc's top plate
# (MILLER) on metal4, then the four kick-cancel caps.
set base [expr {$top + 1.0}]
resistor rz 1.41 13 2 [expr {$base + 13.2}]
mim cc 27.25 27.25 22 [expr {$base + 14}]
foreach {name w x} {cc_pbu 2.75 42 cc_pbd 2 48 cc_nbu 2 54 cc_nbd 2 60} {
    mim $name $w $w $x [expr {$base + 2.5}]
}
set last ch$count
lassign [dict get $devices(rz) end_top] layer places ry
set rx [lindex $places 0]
stack metal1 $rx $ry
lassign [dict get $devices(cc) top] layer places cy
hwire metal4 $ry $rx [lindex $places 0] 0.6
connect rz end_bottom X $last
connect rz body VSS $last
connect cc bottom OUT $last
connect cc top MILLER $last
foreach {name top_net bottom_net} {cc_pbu UP PBU cc_pbd DN PBD cc_nbu UP_B NBU cc_nbd DN_B NBD} {
    connect $name top $top_net $last
    connect $name bottom $bottom_net $last
}

# CONNECTIONS
for {set i 0} {$i < $count} {incr i} {
    foreach item [lindex $rows $i] {
        lassign $item name kind w l nf gate odd even body
        connect $name even $even ch$i
        connect $name body $body ch$i
        if {$gate ni $local_nets} { connect $name gate $gate ch[expr {$i+1}] }
        if {$odd ni $local_nets} { connect $name odd $odd ch[expr {$i+1}] }
    }
}

foreach net $local_nets {
    set xs {}
    foreach pair $local_terminals($net) {
        lassign $pair name terminal
        lassign [dict get $devices($name) $terminal] layer places y
        set x [lindex $places 0]
        if {$layer eq "metal1"} { via via1 $x $y }
        vwire metal2 $x $y $strap_y($net) 0.14
        set top $strap_y($net)
        rect metal2 [expr {$x-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
        rect metal3 [expr {$x-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
        rect via2 [expr {$x-0.14}] [expr {$top-0.14}] [expr {$x+0.14}] [expr {$top+0.14}]
        lappend xs $x
    }
    hwire metal3 $strap_y($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.3
}

# SPINES
# A net in several channels is joined near its own terminals where a
# clear place can be found, which keeps slow inner nets short; ports and
# the rest go to the left edge, supplies to the right.
proc local_spine {net used} {
    global spans
    set xs {}
    set ys {}
    foreach channel $used {
        lappend xs {*}$spans([list $channel $net])
        lappend ys [track_y $channel $net]
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    for {set step 0} {$step < 40} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($centre + $sign*$step*0.8)*100)/100.0}]
            if {$x > 0 && [clear_of_jogs $x $low $high]} {
                spine $net $x $used
                return 1
            }
        }
    }
    return 0
}

set left -2.0
set right -1e9
foreach key [array names spans] { set right [expr {max($right, [lindex $spans($key) 1])}] }
set right [expr {$right + 2.0}]
set nets {}
dict for {channel members} $channels {
    dict for {net y} $members { if {$net ni $nets} { lappend nets $net } }
}
foreach net [lsort $nets] {
    set used {}
    dict for {channel members} $channels {
        if {[dict exists $members $net]} { lappend used $channel }
    }
    if {[llength $used] < 2 && $net ni $ports} { continue }
    if {$net in {VDD VSS}} {
        spine $net $right $used
        set right [expr {$right + 1.0}]
    } elseif {$net ni $ports && [local_spine $net $used]} {
        continue
    } else {
        spine $net $left $used
        set left [expr {$left - 1.0}]
    }
}

# PORTS
# Each port is labelled on its track in the lowest channel that has it,
# at the left end.
foreach net $ports {
    set found 0
    for {set i 0} {$i <= $count && !$found} {incr i} {
        if {[dict exists $channels ch$i $net]} {
            port_label $net ch$i [lindex $spans([list ch$i $net]) 0]
            set found 1
        }
    }
    if {!$found} { error "layout: port $net has no track" }
}
# PROBED NETS
# Inner nets that the benches probe carry their names into the netlist
# extracted from this layout.
foreach {net name} {TAIL xota_tail G xota_g UP UP UP_B UP_B DN DN DN_B DN_B MILLER MILLER} {
    for {set i 0} {$i <= $count} {incr i} {
        if {[dict exists $channels ch$i $net]} {
            set y [track_y ch$i $net]
            set x [lindex $spans([list ch$i $net]) 0]
            box [coord [expr {$x-0.1}]] [coord [expr {$y-0.1}]] [coord [expr {$x+0.1}]] [coord [expr {$y+0.1}]]
            label $name FreeSans 0.2um 0 0 0 c metal3
            break
        }
    }
}
draw_tracks

save okaslew_core
writeall force
quit -noprompt
