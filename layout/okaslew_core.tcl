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

# Width of a generated piece without a guard ring, measured once for
# each size on a piece that is then deleted
proc piece_width {kind w l nf extra} {
    global widths
    set key [list $kind $w $l $nf $extra]
    if {![info exists widths($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind probe w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 {*}$extra
        select cell probe
        lassign [box values] x1 y1 x2 y2
        delete
        select clear
        set widths($key) [expr {($x2-$x1)*0.005}]
    }
    return $widths($key)
}

# Diffusion columns of a piece centred on x, odd ones then even ones,
# each nearest the middle first
proc columns {x l nf} {
    set pitch [expr {$l + 0.29}]
    set left [expr {$x - $nf/2.0*$pitch}]
    set odd {}
    set even {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} { lappend odd [expr {$left + $i*$pitch}] } else { lappend even [expr {$left + $i*$pitch}] }
    }
    return [list [nearest_first $odd $x] [nearest_first $even $x]]
}

# Each piece is one of the kit's generated cells without a guard ring,
# its left edge at left and its bottom at bottom. The straps join its
# gate pads on metal1 and bring its even diffusion columns (the outer
# ones) to a metal2 bar below it and its odd columns to a bar above it.
# A flipped piece has its odd bar below and its even bar above, and is
# reached on its lower gate bar. The gate is reached on the right.
# The diffusion columns are left without the kit's metal1 strips and
# taken up through one contact at their middle, because the strips of
# drain and source side by side doubled the coupling between them.
proc device {name kind w l nf left bottom room {extra {}} {flip 0}} {
    global devices
    box 0 0 0 0
    magic::gencell sky130::$kind $name w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 {*}$extra
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x [expr {$left + ($x2-$x1)*0.0025}]
    set y [expr {$bottom + ($y2-$y1)*0.0025}]
    move [coord [expr {$x - ($x1+$x2)*0.0025}]] [coord [expr {$y - ($y1+$y2)*0.0025}]]
    lassign [box values] x1 y1 x2 y2
    select clear
    set x1 [expr {$x1*0.005}]; set y1 [expr {$y1*0.005}]
    set x2 [expr {$x2*0.005}]; set y2 [expr {$y2*0.005}]

    set pitch [expr {$l + 0.29}]
    set half_w [expr {$w/2.0}]
    set left [expr {$x - $nf/2.0*$pitch}]
    set top_gate_y [expr {$y + $half_w + 0.275}]
    set bottom_gate_y [expr {$y - $half_w - 0.275}]
    if {$flip} {
        set gate_y $bottom_gate_y
        set odd_y [expr {$y1 - 0.4}]
        set even_y [expr {$y2 + 0.4}]
    } else {
        set gate_y $top_gate_y
        set odd_y [expr {$y2 + 0.4}]
        set even_y [expr {$y1 - 0.4}]
    }

    # Short gates of several fingers take their poly contacts at the top
    # and the bottom in turn, so both bars are drawn and joined at the
    # right. Other pieces have contacts at both ends and are reached on
    # one bar; the far contacts only get metal1 over the fingers, for the
    # minimum area.
    set both [expr {$nf > 1 && $l < 0.26}]
    foreach bar_y [list $top_gate_y $bottom_gate_y] reached [list [expr {!$flip}] $flip] {
        if {$both || $reached} {
            rect metal1 [expr {min($left+0.2, $x-0.3)}] [expr {$bar_y-0.115}] [expr {$x2+0.65}] [expr {$bar_y+0.115}]
        } else {
            rect metal1 [expr {min($left+0.2, $x-0.3)}] [expr {$bar_y-0.115}] \
                [expr {max($left+$nf*$pitch-0.2, $x+0.3)}] [expr {$bar_y+0.115}]
        }
    }
    if {$both} {
        rect metal1 [expr {$x2+0.335}] [expr {$bottom_gate_y-0.115}] [expr {$x2+0.565}] $top_gate_y
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$left + $i*$pitch}]
        rect mcon [expr {$column-0.085}] [expr {$y-0.085}] [expr {$column+0.085}] [expr {$y+0.085}]
        via via1 $column $y
        if {$i % 2 == 0} {
            vwire metal2 $column $y $even_y 0.14
        } else {
            vwire metal2 $column $y $odd_y 0.14
        }
    }
    set last_even [expr {$left + ($nf - $nf%2)*$pitch}]
    set last_odd [expr {$left + ($nf - 1 + $nf%2)*$pitch}]
    hwire metal2 $even_y [expr {min($x-0.3, $left-0.07)}] [expr {max($x+0.3, $last_even+0.07)}] 0.26
    hwire metal2 $odd_y [expr {min($x-0.3, $left+$pitch-0.07)}] [expr {max($x+0.3, $last_odd+0.07)}] 0.26

    # Each terminal lists the places where it can be reached, best
    # first: the bars on a column of their own parity nearest the middle,
    # then past the end, and the gate further right along its bar. Places
    # past the ends are only taken where the room to the neighbouring
    # piece (left and right) allows.
    lassign $room room_left room_right
    lassign [columns $x $l $nf] odd_columns even_columns
    lappend even_columns [expr {$x2+0.45}]
    set gate_places [list [expr {$x2+0.45}]]
    if {$room_left >= 2.0} {
        lappend odd_columns [expr {$x1-0.75}] [expr {$x1-1.55}]
        lappend even_columns [expr {$x1-0.75}] [expr {$x1-1.55}]
    }
    if {$room_right >= 2.0} { lappend gate_places [expr {$x2+1.25}] }
    set devices($name) [dict create x $x y $y x1 $x1 y1 $y1 x2 $x2 y2 $y2 pitch $pitch flip $flip \
        gate [list metal1 $gate_places $gate_y] \
        odd [list metal2 $odd_columns $odd_y] \
        even [list metal2 $even_columns $even_y]]
    return $devices($name)
}

# GUARD RINGS
# Neighbouring pieces of one well and one body share a ring of tap
# drawn on the box x1 y1 x2 y2, with metal1 along its bottom edge (top
# edge in a flipped row) where the body is reached. A pfet ring sits in one nwell that covers all its
# pieces.
proc ring {name well x1 y1 x2 y2 {flip 0}} {
    global devices
    if {$well eq "p"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    tech unlock *
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    sky130::guard_ring_draw $contact $diffusion
    set body_y [expr {$flip ? $y2 : $y1}]
    box [coord [expr {$x1+0.3}]] [coord [expr {$body_y-0.085}]] [coord [expr {$x2-0.3}]] [coord [expr {$body_y+0.085}]]
    sky130::mcon_draw horz
    tech revert
    if {$well eq "p"} {
        rect nwell [expr {$x1-0.36}] [expr {$y1-0.36}] [expr {$x2+0.36}] [expr {$y2+0.36}]
    }
    set places {}
    for {set x [expr {$x1+0.6}]} {$x < $x2-0.5} {set x [expr {$x+0.8}]} { lappend places $x }
    lappend places [expr {$x1-0.5}] [expr {$x2+0.5}]
    set devices($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        body [list metal1 $places $body_y]]
    return $devices($name)
}

# ROUTING
# Nets run on metal3 tracks in horizontal channels between the rows of
# devices, in the order the channel lists them. Every terminal reaches
# its track on a metal4 jog straight above or below its access point,
# and a net that uses several channels joins them on metal4 spines.
set track_pitch 0.9

# A net with a planned span shares a track with others whose spans lie
# at least 1 um from its own; a net without one has a track to itself.
proc channel {name bottom nets} {
    global channels track_pitch shared track_index
    set tracks {}
    foreach net $nets {
        set key [list $name $net]
        set chosen -1
        if {[info exists shared($key)]} {
            lassign $shared($key) low high
            for {set index 0} {$index < [llength $tracks]} {incr index} {
                set occupied [lindex $tracks $index]
                if {$occupied eq "whole"} { continue }
                set clear 1
                foreach span $occupied {
                    lassign $span other_low other_high
                    if {$low < $other_high + 1.0 && $high > $other_low - 1.0} { set clear 0 }
                }
                if {$clear} { set chosen $index; break }
            }
            if {$chosen < 0} {
                lappend tracks [list [list $low $high]]
                set chosen [expr {[llength $tracks]-1}]
            } else {
                lset tracks $chosen [concat [lindex $tracks $chosen] [list [list $low $high]]]
            }
        } else {
            lappend tracks whole
            set chosen [expr {[llength $tracks]-1}]
        }
        dict set channels $name $net [expr {$bottom + 0.6 + $chosen*$track_pitch}]
        set track_index([list $name $net]) $chosen
    }
    puts "channel $name: [llength $tracks] tracks for [llength $nets] nets"
    return [expr {$bottom + 1.2 + ([llength $tracks]-1)*$track_pitch}]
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
# gate or body reached further out gets its metal1 bar extended. Jogs
# closer than 1 um in y count as overlapping, so that via pads on
# neighbouring tracks 0.9 um apart never sit over each other.
set jogs {}

proc clear_of_jogs {x low high} {
    global jogs
    foreach jog $jogs {
        lassign $jog other other_low other_high
        if {abs($x - $other) < 0.75 && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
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
    if {$terminal in {odd even} && ($x < [dict get $devices($name) x1] || $x > [dict get $devices($name) x2])} {
        hwire metal2 $y [dict get $devices($name) x] $x 0.26
    }
    stack $layer $x $y
    vwire metal4 $x $y $target
    stack metal3 $x $target
    lappend jogs [list $x $low $high]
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
        hwire metal3 [track_y $channel $net] [expr {$low-0.2}] [expr {$high+0.2}] 0.4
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
# A generated cell with its lower left corner at left bottom; returns
# its box in um
proc placed {name kind left bottom args} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [coord [expr {$left - $x1*0.005}]] [coord [expr {$bottom - $y1*0.005}]]
    set result [lmap value [box values] {expr {$value*0.005}}]
    select clear
    return $result
}

# A MIM cap: the top plate is the metal4 over it, the bottom plate
# comes up on a metal4 strip at its right edge.
proc mim {name w l left bottom} {
    global devices
    lassign [placed $name sky130_fd_pr__cap_mim_m3_1 $left $bottom w $w l $l] x1 y1 x2 y2
    set devices($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        top [list metal4 [list [expr {$x1+1.0}]] [expr {($y1+$y2)/2.0}]] \
        bottom [list metal4 [list [expr {$x2-0.36}]] [expr {$y1+0.3}]]]
    return $devices($name)
}

# A straight res_high_po in its own guard ring, a contact head at each
# end. Its two ends are reached at either side of the head's middle.
proc resistor {name w l left bottom} {
    global devices
    lassign [placed $name sky130_fd_pr__res_high_po_1p41 $left $bottom w $w l $l guard 1 viagb 100] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2.0}]
    set y [expr {($y1+$y2)/2.0}]
    set head [expr {$l/2.0 + 1.0}]
    set body_y [expr {$y1 + 0.265}]
    rect metal1 [expr {$x1-0.65}] [expr {$body_y-0.115}] [expr {$x1+0.4}] [expr {$body_y+0.115}]
    set ends [list [expr {$x-0.4}] [expr {$x+0.4}]]
    set devices($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        end_top [list metal1 $ends [expr {$y + $head}]] \
        end_bottom [list metal1 [lreverse $ends] [expr {$y - $head}]] \
        body [list metal1 [list [expr {$x1-0.45}] [expr {$x1-1.25}]] $body_y]]
    return $devices($name)
}

# SCHEMATIC TABLES
# One table a leaf schematic, one line a drawn piece. The pieces of one
# schematic device sum to its width, and LVS merges them. Columns: the
# row the piece is placed on (in table order along it), the schematic
# device, the kit device, finger width, length, fingers, then the nets
# of drain, gate, source and body as the schematic names them. The
# drain is drawn on the odd diffusion columns, on the side that the row
# faces, and the source on the even ones, or the other way round after
# "swap". "contacts N" contacts the diffusion over N percent of the
# finger width, which cuts the coupling between drain and source strips
# on the detectors' slow nets. A capacitor takes its top plate as drain
# and bottom plate as source, a resistor its two ends. DUMMY pieces are
# not in the schematic.
set ports(ota) {VDD VSS INP INN OUT X SX SD MILLER PTAIL PFOLD NCAS PLOAD2 PD PDB}
set tables(ota) {
    n_out     M2       nfet_01v8        4     1     45  OUT    X      VSS    VSS
    # mirror and cascodes, X D D X
    n_mirror  MMIRX    nfet_01v8        2     2     2   SX     G      VSS    VSS
    n_mirror  MMIRD    nfet_01v8        2     2     2   SD     G      VSS    VSS
    n_mirror  MMIRD    nfet_01v8        2     2     2   SD     G      VSS    VSS
    n_mirror  MMIRX    nfet_01v8        2     2     2   SX     G      VSS    VSS
    n_mirror  MCASX    nfet_01v8        2     0.5   1   X      NCAS   SX     VSS
    n_mirror  MCASD    nfet_01v8        2     0.5   1   G      NCAS   SD     VSS
    n_mirror  MCASD    nfet_01v8        2     0.5   1   G      NCAS   SD     VSS
    n_mirror  MCASX    nfet_01v8        2     0.5   1   X      NCAS   SX     VSS
    n_mirror  MGOFF    nfet_01v8        0.42  0.15  1   G      PD     VSS    VSS
    # input pair, A B B A over B A A B in pieces of 4 and 3 fingers, both
    # rows 18 fingers wide with their dummies
    pair_lo   DUMMY    pfet_01v8_lvt    7.14  0.35  1   VDD    VDD    VDD    VDD
    pair_lo   MINP     pfet_01v8_lvt    7.14  0.35  4   SX     INP    TAIL   VDD
    pair_lo   MINN     pfet_01v8_lvt    7.14  0.35  4   SD     INN    TAIL   VDD
    pair_lo   MINN     pfet_01v8_lvt    7.14  0.35  4   SD     INN    TAIL   VDD
    pair_lo   MINP     pfet_01v8_lvt    7.14  0.35  4   SX     INP    TAIL   VDD
    pair_lo   DUMMY    pfet_01v8_lvt    7.14  0.35  1   VDD    VDD    VDD    VDD
    pair_lo   MTAIL    pfet_01v8        3.33  1     8   TAIL   PTAIL  VDD    VDD    swap
    pair_lo   MTAIL    pfet_01v8        3.33  1     8   TAIL   PTAIL  VDD    VDD    swap
    pair_hi   DUMMY    pfet_01v8_lvt    7.14  0.35  3   VDD    VDD    VDD    VDD
    pair_hi   MINN     pfet_01v8_lvt    7.14  0.35  3   SD     INN    TAIL   VDD
    pair_hi   MINP     pfet_01v8_lvt    7.14  0.35  3   SX     INP    TAIL   VDD
    pair_hi   MINP     pfet_01v8_lvt    7.14  0.35  3   SX     INP    TAIL   VDD
    pair_hi   MINN     pfet_01v8_lvt    7.14  0.35  3   SD     INN    TAIL   VDD
    pair_hi   DUMMY    pfet_01v8_lvt    7.14  0.35  3   VDD    VDD    VDD    VDD
    # fold sources, X D D X
    pair_hi   MFOLDX   pfet_01v8        1     2     4   X      PFOLD  VDD    VDD
    pair_hi   MFOLDD   pfet_01v8        1     2     4   G      PFOLD  VDD    VDD
    pair_hi   MFOLDD   pfet_01v8        1     2     4   G      PFOLD  VDD    VDD
    pair_hi   MFOLDX   pfet_01v8        1     2     4   X      PFOLD  VDD    VDD
    p_load    MLOAD2   pfet_01v8        3.33  1     18  OUT    PLOAD2 LOAD_S VDD
    p_load    MLOAD2   pfet_01v8        3.33  1     18  OUT    PLOAD2 LOAD_S VDD
    p_load    MHEAD2   pfet_01v8        5     0.15  4   LOAD_S PD     VDD    VDD
    p_load    MPARK    pfet_01v8        0.42  15    1   X      PDB    VDD    VDD
    p_boost_3 MDECAP_PLOAD2 pfet_01v8_lvt 8  2     8   VDD    PLOAD2 VDD    VDD
    passives  RZ       res_high_po_1p41 1.41  13    -   MILLER -      X      VSS
    passives  CC       cap_mim_m3_1     27.25 27.25 -   MILLER -      OUT    -
}

set ports(slew_detector) {VDD VSS INP INN PDET PD FIRE FIRE_B}
set tables(slew_detector) {
    # turn-round and inverter pfets, then the pair A B B A and its tail,
    # each over the nfets it meets across the band
    det_p     MFIREBP  pfet_01v8        4     0.15  1   FIRE_B N2     VDD    VDD
    det_p     MFIREP   pfet_01v8        4     0.15  1   FIRE   N1     VDD    VDD
    det_p     MINV2P   pfet_01v8        0.84  0.15  1   N2     N1     VDD    VDD    contacts 20
    det_p     MINV1P   pfet_01v8        1.68  0.15  1   N1     Z      VDD    VDD    contacts 20
    det_p     MPULL    pfet_01v8        2     0.5   2   Z      PM     VDD    VDD    contacts 20
    det_p     MPDIODE  pfet_01v8        2     0.5   1   PM     PM     VDD    VDD    contacts 20
    det_p     MINP     pfet_01v8_lvt    3.75  0.35  4   MIRP   INP    TAIL   VDD    contacts 20
    det_p     MINN     pfet_01v8_lvt    3.25  0.52  3   MIRN   INN    TAIL   VDD    contacts 20
    det_p     MINN     pfet_01v8_lvt    3.25  0.52  3   MIRN   INN    TAIL   VDD    contacts 20
    det_p     MINP     pfet_01v8_lvt    3.75  0.35  4   MIRP   INP    TAIL   VDD    contacts 20
    det_p     MTAIL    pfet_01v8        3.33  1     6   TAIL   PDET   VDD    VDD    swap contacts 20
    det_p     MPDTAIL  nfet_01v8        0.42  0.15  1   TAIL   PD     VSS    VSS    swap contacts 20
    det_n     MFIREBN  nfet_01v8        2     0.15  1   FIRE_B N2     VSS    VSS
    det_n     MFIREN   nfet_01v8        2     0.15  1   FIRE   N1     VSS    VSS
    det_n     MINV2N   nfet_01v8        0.42  0.15  1   N2     N1     VSS    VSS    contacts 20
    det_n     MINV1N   nfet_01v8        0.42  0.15  1   N1     Z      VSS    VSS    contacts 20
    det_n     MPDZ     nfet_01v8        0.42  0.15  1   Z      PD     VSS    VSS    contacts 20
    det_n     MSINK    nfet_01v8_lvt    3     0.25  2   Z      MIRP   VSS    VSS    contacts 20
    det_n     MTURN    nfet_01v8_lvt    4     0.25  1   PM     MIRN   VSS    VSS    contacts 20
    det_n     MDIODEN  nfet_01v8_lvt    4     0.25  1   MIRN   MIRN   VSS    VSS    contacts 20
    det_n     MDIODEP  nfet_01v8_lvt    3     0.25  1   MIRP   MIRP   VSS    VSS    contacts 20
}

set ports(slew_boost) {VDD VSS MILLER OUT UP UP_B DN DN_B PBU PBD NBU NBD}
set tables(slew_boost) {
    n_out     MSINK_UP nfet_01v8        0.5   0.5   40  SINK_UP NBU   VSS    VSS
    n_mirror  MSWITCH_SINK_UP nfet_01v8 2     0.15  1   MILLER UP     SINK_UP VSS
    n_mirror  MSWITCH_SINK_DN nfet_01v8 4     0.15  1   OUT    DN     SINK_DN VSS
    n_mirror  MSINK_UP nfet_01v8        0.5   0.5   40  SINK_UP NBU   VSS    VSS
    n_mirror  MSINK_DN nfet_01v8        0.5   0.5   16  SINK_DN NBD   VSS    VSS
    n_boost_1 MSINK_DN nfet_01v8        0.5   0.5   117 SINK_DN NBD   VSS    VSS
    n_boost_2 MSINK_DN nfet_01v8        0.5   0.5   117 SINK_DN NBD   VSS    VSS
    pair_lo   MDECAP_NBU nfet_01v8_lvt  8     2     5   VSS    NBU    VSS    VSS
    pair_lo   MDECAP_NBD nfet_01v8_lvt  8     2     5   VSS    NBD    VSS    VSS
    p_load    MSWITCH_SOURCE_UP pfet_01v8 5   0.15  2   OUT    UP_B   SOURCE_UP VDD
    p_load    MSWITCH_SOURCE_DN pfet_01v8 4   0.15  1   MILLER DN_B   SOURCE_DN VDD
    p_load    MDECAP_PBU pfet_01v8_lvt  8     2     4   VDD    PBU    VDD    VDD
    pair_hi   MDECAP_PBD pfet_01v8_lvt  8     2     4   VDD    PBD    VDD    VDD
    p_boost_1 MSOURCE_UP pfet_01v8      1     0.5   110 SOURCE_UP PBU VDD    VDD
    p_boost_2 MSOURCE_UP pfet_01v8      1     0.5   110 SOURCE_UP PBU VDD    VDD
    p_boost_3 MSOURCE_DN pfet_01v8      1     0.5   90  SOURCE_DN PBD VDD    VDD
    passives  CCANCEL_PBU cap_mim_m3_1  2.75  2.75  -   UP     -      PBU    -
    passives  CCANCEL_PBD cap_mim_m3_1  2     2     -   DN     -      PBD    -
    passives  CCANCEL_NBU cap_mim_m3_1  2     2     -   UP_B   -      NBU    -
    passives  CCANCEL_NBD cap_mim_m3_1  2     2     -   DN_B   -      NBD    -
}

# Inner nets of a leaf that move on a few microamps. Each is a local
# strap in the band over its row rather than a channel track.
set slow_nets(ota) {}
set slow_nets(slew_detector) {MIRP MIRN PM Z N1 N2}
set slow_nets(slew_boost) {}

# Slow inner nets that keep a channel track. Each takes the lowest track
# of its channel, with the supplies next to it.
set quiet_nets(ota) {}
set quiet_nets(slew_detector) {TAIL}
set quiet_nets(slew_boost) {}

# INSTANCES
# As in spice/okaslew_core.spice. A leaf's inner net takes the name
# INSTANCE_net in the layout and so in the extracted netlist. A mirrored
# instance has its pieces in reverse order along every row.
set core_ports {VDD VSS INP INN OUT X SX SD PD PDB PTAIL PFOLD NCAS PLOAD2 PDET PBU PBD NBU NBD}

# Rows from the bottom. A flipped row faces the row below it across a
# band of local straps, with no channel between them.
set core_rows {det_n det_p pair_lo pair_hi n_mirror n_out n_boost_1 n_boost_2 \
    p_boost_1 p_boost_2 p_boost_3 p_load passives}
set flipped_rows {det_p}
set pieces {}
set local_nets {}
set quiet {}
set mirrored {}

proc instance {leaf name nets {order forward}} {
    global ports tables slow_nets quiet_nets pieces local_nets quiet mirrored
    set own {}
    set map [dict create]
    foreach port $ports($leaf) net $nets { dict set map $port $net }
    set count [dict create]
    foreach line [split $tables($leaf) "\n"] {
        if {[llength $line] == 0 || [string index [string trim $line] 0] eq "#"} { continue }
        lassign $line row device kind w l nf drain gate source body
        set options [lrange $line 10 end]
        set terminals {}
        foreach net [list $drain $gate $source $body] {
            if {$net eq "-" || [dict exists $map $net]} {
                lappend terminals [expr {$net eq "-" ? "-" : [dict get $map $net]}]
            } else {
                lappend terminals ${name}_[string tolower $net]
            }
        }
        lassign $terminals drain gate source body
        if {"swap" in $options} { lassign [list $source $drain] drain source }
        set extra {}
        if {[set index [lsearch $options contacts]] >= 0} {
            lappend extra diffcov [lindex $options [expr {$index+1}]]
        }
        dict incr count $device
        set piece ${name}_[string tolower $device]_[dict get $count $device]
        lappend own [list $row $piece $kind $w $l $nf $gate $drain $source $body $extra]
    }
    if {$order eq "mirrored"} {
        set own [lreverse $own]
        lappend mirrored $name
    }
    lappend pieces {*}$own
    foreach net $slow_nets($leaf) { lappend local_nets ${name}_[string tolower $net] }
    foreach net $quiet_nets($leaf) { lappend quiet ${name}_[string tolower $net] }
}

instance ota xota {VDD VSS INP INN OUT X SX SD MILLER PTAIL PFOLD NCAS PLOAD2 PD PDB}
instance slew_detector xdetup {VDD VSS INP INN PDET PD UP UP_B}
instance slew_detector xdetdn {VDD VSS INN INP PDET PD DN DN_B} mirrored
instance slew_boost xboost {VDD VSS MILLER OUT UP UP_B DN DN_B PBU PBD NBU NBD}

proc is_passive {kind} { return [expr {[string match cap_* $kind] || [string match res_* $kind]}] }
proc well_of {kind} { return [expr {[string match pfet* $kind] ? "p" : "n"}] }

# Pieces by row, in table order; the passives go on the last row
set rows {}
foreach row $core_rows {
    set members {}
    foreach piece $pieces {
        if {[lindex $piece 0] eq $row} { lappend members [lrange $piece 1 end] }
    }
    lappend rows $members
}
foreach piece $pieces {
    if {[lindex $piece 0] ni $core_rows} { error "layout: [lindex $piece 1] is on unknown row [lindex $piece 0]" }
}
if {[lindex $core_rows end] ne "passives"} { error "layout: the passives must be the last row" }
set passive_row [lindex $rows end]
set rows [lrange $rows 0 end-1]
foreach piece $pieces {
    lassign $piece row name kind
    if {[is_passive $kind] != ($row eq "passives")} { error "layout: $name of kind $kind is on row $row" }
}

# ROW PLAN
# Pieces are placed along a row in x before any row is drawn, so that a
# band between two rows can be laid out from both. Neighbouring pieces
# of one well and body share a ring; inside it pieces are a gap apart,
# which leaves room for the gate jogs.
set device_gap 2.0
set ring_gap 1.0
set row_gaps {det_p 1.2}

set count [llength $rows]
set flip {}
for {set i 0} {$i < $count} {incr i} {
    lappend flip [expr {[lindex $core_rows $i] in $flipped_rows}]
    if {[lindex $flip $i] && ($i == 0 || [lindex $flip [expr {$i-1}]])} {
        error "layout: flipped row [lindex $core_rows $i] has no unflipped row below it"
    }
}
proc flipped {i} { global flip; return [expr {[lindex $flip $i] eq "1"}] }
proc paired {i} { return [flipped [expr {$i+1}]] }

proc row_gap {i} {
    global core_rows device_gap row_gaps
    if {[dict exists $row_gaps [lindex $core_rows $i]]} { return [dict get $row_gaps [lindex $core_rows $i]] }
    return $device_gap
}

proc plan_pieces {items gap x} {
    global ring_gap
    set runs {}
    foreach item $items {
        lassign $item name kind w l nf gate odd even body
        set key [list [well_of $kind] $body]
        if {[llength $runs] && [lindex $runs end 0] eq $key} {
            lset runs end 1 [concat [lindex $runs end 1] [list $item]]
        } else {
            lappend runs [list $key [list $item]]
        }
    }
    set plan {}
    set between [expr {0.6 + $ring_gap + 0.5}]
    foreach run $runs {
        lassign $run key members
        set ring_left $x
        set x [expr {$x + 0.5}]
        set placed {}
        set index 0
        foreach item $members {
            lassign $item name kind w l nf gate odd even body extra
            set room_left [expr {$index == 0 ? $between : $gap}]
            set room_right [expr {$index == [llength $members]-1 ? $between : $gap}]
            lappend placed [list $item $x [list $room_left $room_right]]
            set last [expr {$x + [piece_width $kind $w $l $nf $extra]}]
            set x [expr {$last + $gap}]
            incr index
        }
        # A ring is kept wide enough to leave its body a place clear of
        # the jogs of a single small piece.
        set ring_right [expr {max($last + 0.6, $ring_left + 3.6)}]
        lappend plan [list $key $ring_left $ring_right $placed]
        set x [expr {$ring_right + $ring_gap}]
    }
    return [list $plan $x]
}

# The pieces of each instance on a row, in order
proc segments {i} {
    global rows
    set result {}
    foreach item [lindex $rows $i] {
        set instance [lindex [split [lindex $item 0] _] 0]
        if {[llength $result] && [lindex $result end 0] eq $instance} {
            lset result end 1 [concat [lindex $result end 1] [list $item]]
        } else {
            lappend result [list $instance [list $item]]
        }
    }
    return $result
}

# Two rows that face each other start each instance at one x, so that
# its pieces on the two rows lie over each other; a mirrored instance
# is aligned on its right end.
proc plan_row {i} {
    global rows mirrored
    set gap [row_gap $i]
    set partner {}
    if {[paired $i]} { set partner [expr {$i+1}] }
    if {[flipped $i]} { set partner [expr {$i-1}] }
    set own [segments $i]
    if {$partner ne {}} {
        set other [segments $partner]
        if {[lmap segment $own {lindex $segment 0}] ne [lmap segment $other {lindex $segment 0}]} { set partner {} }
    }
    if {$partner eq {}} { return [lindex [plan_pieces [lindex $rows $i] $gap 0] 0] }
    set plan {}
    set x 0
    foreach segment $own index [lsearch -all $own *] {
        lassign $segment instance items
        set width [lindex [plan_pieces $items $gap 0] 1]
        set span $width
        if {$partner ne {}} {
            set span [expr {max($width, [lindex [plan_pieces [lindex $other $index 1] [row_gap $partner] 0] 1])}]
        }
        set start $x
        if {$instance in $mirrored} { set start [expr {$x + $span - $width}] }
        lappend plan {*}[lindex [plan_pieces $items $gap $start] 0]
        # Room for the nwell spacing where two pfet rings meet
        set x [expr {$x + $span + 1.0}]
    }
    return $plan
}

# Places of a gate or odd terminal of a planned piece, best first
proc planned_places {item left room terminal} {
    lassign $item name kind w l nf gate odd even body extra
    set width [piece_width $kind $w $l $nf $extra]
    if {$terminal eq "gate"} {
        if {[lindex $room 1] < 2.0} { return [list [expr {$left + $width + 0.45}]] }
        return [list [expr {$left + $width + 0.45}] [expr {$left + $width + 1.25}]]
    }
    # A riser can leave the odd bar anywhere over the piece, the bar
    # being drawn out to it
    set places {}
    for {set x [expr {$left + 0.2}]} {$x <= $left + $width - 0.2} {set x [expr {$x + 0.2}]} { lappend places $x }
    return [nearest_first $places [expr {$left + $width/2.0}]]
}

# CHANNEL NETS
# A row's gates and odd columns (the side it faces) go up to the channel
# above it, its even columns and ring bodies down to the channel below.
# Two rows that face each other across a band send all their nets away
# from it, over their own pieces. In each channel the nets of the row
# below take the lower tracks and those of the row above the upper ones,
# so that jogs from the two sides seldom overlap.
proc facing_channel {i} {
    if {[flipped $i]} { return [expr {$i+1}] }
    if {[paired $i]} { return $i }
    return [expr {$i+1}]
}
proc backing_channel {i} {
    if {[flipped $i]} { return [expr {$i+1}] }
    return $i
}
proc add_channel_net {i channel net} {
    global from_below from_above
    if {$channel > $i} { lappend from_below($channel) $net } else { lappend from_above($channel) $net }
}

for {set i 0} {$i <= $count} {incr i} {
    set from_below($i) {}
    set from_above($i) {}
}
for {set i 0} {$i < $count} {incr i} {
    foreach item [lindex $rows $i] {
        lassign $item name kind w l nf gate odd even body
        if {$even in $local_nets} { error "layout: local net $even on a lower terminal of $name" }
        add_channel_net $i [backing_channel $i] $even
        add_channel_net $i [backing_channel $i] $body
        foreach net [list $gate $odd] {
            if {$net ni $local_nets} { add_channel_net $i [facing_channel $i] $net }
        }
    }
}
foreach item $passive_row {
    lassign $item name kind w l nf gate odd even body
    foreach net [list $odd $even $body] {
        if {$net ne "-"} { lappend from_below($count) $net }
    }
}
for {set i 0} {$i <= $count} {incr i} {
    set below [lsort -unique $from_below($i)]
    set above [lsort -unique $from_above($i)]
    set order {}
    foreach net $below { if {$net ni $above} { lappend order $net } }
    foreach net $below { if {$net in $above} { lappend order $net } }
    foreach net $above { if {$net ni $below} { lappend order $net } }
    set channel_nets($i) {}
    foreach net $order { if {$net in $quiet} { lappend channel_nets($i) $net } }
    if {[llength $channel_nets($i)]} {
        foreach net {VDD VSS} { if {$net in $order} { lappend channel_nets($i) $net } }
    }
    foreach net $order { if {$net ni $channel_nets($i)} { lappend channel_nets($i) $net } }
}

# LOCAL NETS
# A local net is a metal3 strap in a band above a row (or between two
# rows that face each other), reached by a metal2 riser from each
# terminal (a gate through a via1 on its bar). Straps whose spans
# overlap take different levels of the band, with 1.5 um kept between
# straps on one level, and each riser takes the first place of its
# terminal that keeps 0.5 um from the risers of other nets. Returns the
# top level.
set band_gap 1.0
set level_pitch 1.0

proc local_band {band_rows base} {
    global rows devices local_nets local_terminals strap_y level_pitch riser_x
    set wanted {}
    foreach row $band_rows {
        foreach run [plan_row $row] {
            foreach placed [lindex $run 3] {
                lassign $placed item left room
                lassign $item name kind w l nf gate odd
                foreach terminal {gate odd} net [list $gate $odd] {
                    if {$net ni $local_nets} { continue }
                    lappend local_terminals($net) [list $name $terminal]
                    lappend wanted [list $net $name $terminal [planned_places $item $left $room $terminal] $row]
                }
            }
        }
    }
    if {[llength $wanted] == 0} { return [expr {$base - $level_pitch}] }

    # Terminals with the fewest places choose first, 0.5 um from the
    # risers of other nets on both rows where they can, else on their own
    set taken {}
    foreach want [lsort -command {apply {{a b} {expr {[llength [lindex $a 3]] - [llength [lindex $b 3]]}}}} $wanted] {
        lassign $want net name terminal places row
        set x {}
        foreach rows_kept {both own} {
            foreach place $places {
                set clear 1
                foreach other $taken {
                    lassign $other other_x other_net other_row
                    if {$other_net eq $net || abs($other_x - $place) >= 0.5} { continue }
                    if {$rows_kept eq "both" || $other_row == $row} { set clear 0 }
                }
                if {$clear} { set x $place; break }
            }
            if {$x ne {}} { break }
        }
        if {$x eq {}} { error "layout: no clear riser for $name $terminal ($net)" }
        lappend taken [list $x $net $row]
        set riser_x($name,$terminal) $x
    }

    # Where risers from the two rows come closer than that, the net of
    # the upper row must take a higher level than that of the lower row.
    set spans {}
    set below {}
    foreach riser $taken {
        lassign $riser x net row
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
        } else {
            dict set spans $net [list $x $x]
            dict set below $net {}
        }
        foreach other $taken {
            lassign $other other_x other_net other_row
            if {$other_net ne $net && $other_row < $row && abs($other_x - $x) < 0.5} {
                dict lappend below $net $other_net
            }
        }
    }

    # Levels from the lowest, each net over the nets it must clear and
    # 1.5 um from the straps on its level
    set levels {}
    set placed_straps {}
    set waiting [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    while {[llength $waiting]} {
        set progress 0
        foreach pair $waiting {
            set net [lindex $pair 0]
            set ready 1
            set level 0
            foreach other [dict get $below $net] {
                if {![dict exists $levels $other]} { set ready 0; break }
                set level [expr {max($level, [dict get $levels $other] + 1)}]
            }
            if {!$ready} { continue }
            lassign [dict get $spans $net] low high
            while 1 {
                set clear 1
                foreach strap $placed_straps {
                    lassign $strap other_level other_low other_high
                    if {$other_level == $level && $low < $other_high + 1.5 && $high > $other_low - 1.5} { set clear 0 }
                }
                if {$clear} { break }
                incr level
            }
            dict set levels $net $level
            lappend placed_straps [list $level $low $high]
            set strap_y($net) [expr {$base + $level*$level_pitch}]
            set waiting [lsearch -all -inline -not -index 0 $waiting $net]
            set progress 1
            break
        }
        if {!$progress} { error "layout: risers of [lmap pair $waiting {lindex $pair 0}] cross each other in the band" }
    }
    return [expr {$base + [tcl::mathfunc::max {*}[dict values $levels]]*$level_pitch}]
}

# TRACK SHARING
# Every terminal is reached within 1.6 um of its piece, and a spine is
# kept within 4 um of the spans of the net in the two channels that it
# joins,
# so the span that a net can take in a channel is known from the plan:
# its own terminals there and those in the channels that it is joined
# to. The supplies keep whole tracks.
proc note_span {channel net low high} {
    global predicted
    set key [list ch$channel $net]
    if {[info exists predicted($key)]} {
        lassign $predicted($key) a b
        set predicted($key) [list [expr {min($a,$low)}] [expr {max($b,$high)}]]
    } else {
        set predicted($key) [list $low $high]
    }
}

for {set i 0} {$i < $count} {incr i} {
    foreach run [plan_row $i] {
        lassign $run key ring_left ring_right placed
        note_span [backing_channel $i] [lindex $key 1] [expr {$ring_left-0.6}] [expr {$ring_right+0.6}]
        foreach pair $placed {
            lassign $pair item left
            lassign $item name kind w l nf gate odd even body extra
            set low [expr {$left - 1.6}]
            set high [expr {$left + [piece_width $kind $w $l $nf $extra] + 1.3}]
            note_span [backing_channel $i] $even $low $high
            foreach net [list $gate $odd] {
                if {$net ni $local_nets} { note_span [facing_channel $i] $net $low $high }
            }
        }
    }
}

# A spine that must cross more than one row, or that reaches the
# passives' channel, may find its place far from the terminals, so the
# net keeps whole tracks in the two channels that it joins.
set spine_reach 2
set spine_slack 4.0
set passive_nets {}
foreach item $passive_row {
    lassign $item name kind w l nf gate odd even body
    lappend passive_nets $odd $even
}
proc long_spine {net below above} {
    global spine_reach passive_nets count
    return [expr {$above - $below > $spine_reach || ($above == $count && $net in $passive_nets)}]
}
foreach net [lsort -unique [concat [lmap key [array names predicted] {lindex $key 1}] $passive_nets]] {
    if {$net in {VDD VSS}} { continue }
    set used {}
    for {set i 0} {$i <= $count} {incr i} {
        if {[info exists predicted([list ch$i $net])] || ($i == $count && $net in $passive_nets)} { lappend used $i }
    }
    set whole {}
    foreach below [lrange $used 0 end-1] above [lrange $used 1 end] {
        if {[long_spine $net $below $above]} { lappend whole $below $above }
    }
    foreach i $used index [lsearch -all $used *] {
        if {$i in $whole || ![info exists predicted([list ch$i $net])]} { continue }
        set span $predicted([list ch$i $net])
        foreach neighbour [list [lindex $used [expr {$index-1}]] [lindex $used [expr {$index+1}]]] {
            if {$neighbour eq {} || ![info exists predicted([list ch$neighbour $net])]} { continue }
            lassign $predicted([list ch$neighbour $net]) a b
            set span [list [expr {min([lindex $span 0],$a)}] [expr {max([lindex $span 1],$b)}]]
        }
        set shared([list ch$i $net]) [list [expr {[lindex $span 0] - $spine_slack}] [expr {[lindex $span 1] + $spine_slack}]]
    }
}

# PLACEMENT
drc off
cellname rename (UNNAMED) okaslew_core
load okaslew_core
set channels [dict create]
set rings {}

set top [channel ch0 0 $channel_nets(0)]
for {set i 0} {$i < $count} {incr i} {
    set flipped_row [flipped $i]
    if {$flipped_row} {
        set base [expr {$band_top + 1.4}]
    } else {
        set base [expr {$top + 1.6}]
    }
    set row_top $top
    set tallest -1e9
    set index 0
    foreach run [plan_row $i] {
        lassign $run key ring_left ring_right placed
        lassign $key well body
        set low 1e9
        set high -1e9
        foreach pair $placed {
            lassign $pair item x room
            lassign $item name kind w l nf gate odd even body extra
            set d [device $name sky130_fd_pr__$kind $w $l $nf $x $base $room $extra $flipped_row]
            set low [expr {min($low, [dict get $d y1])}]
            set high [expr {max($high, [dict get $d y2])}]
        }
        set name ring_${i}_[incr index]
        if {$flipped_row} {
            ring $name $well $ring_left [expr {$low - 0.6}] $ring_right [expr {$high + 1.2}] 1
            set row_top [expr {max($row_top, $high + 1.6)}]
        } else {
            ring $name $well $ring_left [expr {$low - 1.2}] $ring_right [expr {$high + 0.6}]
            set row_top [expr {max($row_top, $high + 1.01)}]
        }
        set tallest [expr {max($tallest, $high)}]
        lappend rings [list $i $name $body]
        set width($i) [expr {$ring_right + $ring_gap}]
    }
    if {[paired $i]} {
        set band_top [local_band [list $i [expr {$i+1}]] [expr {$tallest + 0.4 + $band_gap}]]
        continue
    }
    if {!$flipped_row} {
        set band [local_band [list $i] [expr {$tallest + 0.4 + $band_gap}]]
        if {$band > $tallest} { set row_top [expr {max($row_top, $band + 0.8)}] }
    }
    set top [channel ch[expr {$i+1}] $row_top $channel_nets([expr {$i+1}])]
}

# PASSIVES
set base [expr {$top + 1.0}]
set x 2.0
foreach item $passive_row {
    lassign $item name kind w l nf gate odd even body
    if {[string match res_* $kind]} {
        set d [resistor $name $w $l $x $base]
    } else {
        set d [mim $name $w $l $x $base]
    }
    set x [expr {[dict get $d x2] + 2.0}]
}
set width($count) $x
set last ch$count
foreach item $passive_row {
    lassign $item name kind w l nf gate odd even body
    if {[string match res_* $kind]} {
        connect $name end_top $odd $last
        connect $name end_bottom $even $last
        connect $name body $body $last
    } else {
        connect $name top $odd $last
        connect $name bottom $even $last
    }
}

# CONNECTIONS
# Risers of the local nets are taken first, so that jogs keep clear of
# them.
foreach net $local_nets {
    foreach pair $local_terminals($net) {
        lassign $pair name terminal
        lassign [dict get $devices($name) $terminal] layer places y
        lappend jogs [list $riser_x($name,$terminal) [expr {min($y, $strap_y($net))}] [expr {max($y, $strap_y($net))}]]
    }
}
for {set i 0} {$i < $count} {incr i} {
    foreach item [lindex $rows $i] {
        lassign $item name kind w l nf gate odd even body
        if {$gate ni $local_nets} { connect $name gate $gate ch[facing_channel $i] }
        if {$odd ni $local_nets} { connect $name odd $odd ch[facing_channel $i] }
        connect $name even $even ch[backing_channel $i]
    }
}
foreach ring $rings {
    lassign $ring i name body
    connect $name body $body ch[backing_channel $i]
}

# Risers of two nets closer than a metal2 pad, from the two sides of a
# band, would touch where their spans in y meet.
foreach net $local_nets {
    foreach pair $local_terminals($net) {
        lassign $pair name terminal
        lassign [dict get $devices($name) $terminal] layer places y
        lappend risers [list $riser_x($name,$terminal) [expr {min($y, $strap_y($net))}] [expr {max($y, $strap_y($net))}] $net $name]
    }
}
foreach a $risers {
    foreach b $risers {
        lassign $a xa la ha na da
        lassign $b xb lb hb nb db
        if {$na ne $nb && abs($xa - $xb) < 0.5 && $la < $hb + 0.4 && $ha > $lb - 0.4} {
            error "layout: risers of $na ($da) and $nb ($db) meet at $xa"
        }
    }
}

foreach net $local_nets {
    set xs {}
    foreach pair $local_terminals($net) {
        lassign $pair name terminal
        lassign [dict get $devices($name) $terminal] layer places y
        set x $riser_x($name,$terminal)
        if {$layer eq "metal1"} {
            via via1 $x $y
            if {$x != [lindex $places 0]} { hwire metal1 $y [lindex $places 0] $x 0.23 }
        } else {
            hwire metal2 $y [dict get $devices($name) x] $x 0.26
        }
        vwire metal2 $x $y $strap_y($net) 0.14
        set top $strap_y($net)
        rect metal2 [expr {$x-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
        rect metal3 [expr {$x-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
        lappend xs $x
    }
    # Pads closer than a metal3 space are filled between, to avoid a
    # notch, and share one via2.
    set xs [lsort -real $xs]
    set last_via -1e9
    foreach x $xs {
        if {$x - $last_via < 0.8} {
            rect metal2 [expr {$last_via-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
            rect metal3 [expr {$last_via-0.2}] [expr {$top-0.31}] [expr {$x+0.2}] [expr {$top+0.31}]
        } else {
            rect via2 [expr {$x-0.14}] [expr {$top-0.14}] [expr {$x+0.14}] [expr {$top+0.14}]
            set last_via $x
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    hwire metal3 $strap_y($net) $low $high 0.3
    box [coord $low] [coord [expr {$strap_y($net)-0.1}]] [coord [expr {$low+0.2}]] [coord [expr {$strap_y($net)+0.1}]]
    label $net FreeSans 0.2um 0 0 0 c metal3
}

# SPINES
# A net in several channels joins each two of them that follow each
# other on a metal4 spine near its own terminals where a clear place can
# be found, which keeps inner nets short. The rest go to the left edge,
# where spines that do not overlap share a place, and the supplies to
# the right.
proc local_spine {net used} {
    global spans right predicted spine_slack
    set xs {}
    set ys {}
    foreach channel $used {
        lappend xs {*}$spans([list $channel $net])
        lappend ys [track_y $channel $net]
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set first 1e9
    set last -1e9
    foreach channel $used {
        if {[info exists predicted([list $channel $net])]} {
            lassign $predicted([list $channel $net]) a b
            set first [expr {min($first, $a)}]
            set last [expr {max($last, $b)}]
        }
    }
    lassign [lmap channel $used {string range $channel 2 end}] below above
    if {$net in {VDD VSS} || [long_spine $net $below $above]} {
        set first 0
        set last [expr {$right - 1.0}]
    } else {
        set first [expr {$first - $spine_slack}]
        set last [expr {$last + $spine_slack}]
    }
    # Within the planned span first, then anywhere that the net's tracks
    # can be drawn out to without meeting the nets that share them
    foreach pass {planned open} {
        for {set step 0} {$step < 300} {incr step} {
            foreach sign {1 -1} {
                set x [expr {round(($centre + $sign*$step*0.4)*100)/100.0}]
                if {$x <= 0 || $x >= $right - 1.0 || ![clear_of_jogs $x $low $high]} { continue }
                if {$pass eq "planned" && ($x <= $first || $x >= $last)} { continue }
                if {$pass eq "open" && !([track_room $used $net $x])} { continue }
                spine $net $x $used
                return 1
            }
        }
    }
    return 0
}

# Whether the net's tracks in the channels can reach x clear of the
# other nets on the same tracks
proc track_room {used net x} {
    global track_index shared spans
    foreach channel $used {
        lassign $spans([list $channel $net]) low high
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        set index $track_index([list $channel $net])
        foreach key [array names track_index [list $channel *]] {
            set other [lindex $key 1]
            if {$other eq $net || $track_index($key) != $index} { continue }
            set extent {}
            if {[info exists shared($key)]} { set extent $shared($key) }
            if {[info exists spans($key)]} {
                lassign $spans($key) a b
                if {$extent eq {}} { set extent [list $a $b] }
                set extent [list [expr {min([lindex $extent 0],$a)}] [expr {max([lindex $extent 1],$b)}]]
            }
            if {$extent eq {}} { continue }
            lassign $extent other_low other_high
            if {$low < $other_high + 1.0 && $high > $other_low - 1.0} { return 0 }
        }
    }
    return 1
}

set edge_spines {}
proc edge_spine {net used} {
    global edge_spines
    set ys [lmap channel $used {track_y $channel $net}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set x -2.0
    while 1 {
        set clear 1
        foreach other $edge_spines {
            lassign $other other_x other_low other_high
            if {$other_x == $x && $low < $other_high + 1.0 && $high > $other_low - 1.0} { set clear 0 }
        }
        if {$clear} { break }
        set x [expr {$x - 1.0}]
    }
    lappend edge_spines [list $x $low $high]
    spine $net $x $used
}

set right -1e9
foreach key [array names spans] { set right [expr {max($right, [lindex $spans($key) 1])}] }
set right [expr {$right + 2.0}]
set nets {}
dict for {channel members} $channels {
    dict for {net y} $members { if {$net ni $nets} { lappend nets $net } }
}
foreach net [concat {VDD VSS} [lsort [lmap net $nets {expr {$net in {VDD VSS} ? [continue] : $net}}]]] {
    set used {}
    dict for {channel members} $channels {
        if {[dict exists $members $net]} { lappend used $channel }
    }
    if {[llength $used] < 2} { continue }
    if {$net in {VDD VSS}} {
        spine $net $right $used
        set right [expr {$right + 1.0}]
        continue
    }
    foreach below_channel [lrange $used 0 end-1] above_channel [lrange $used 1 end] {
        set pair [list $below_channel $above_channel]
        if {[local_spine $net $pair]} { continue }
        lassign [lmap channel $pair {string range $channel 2 end}] below above
        if {![long_spine $net $below $above]} { error "layout: no spine for $net between $pair" }
        edge_spine $net $pair
    }
}

# LABELS
# Each port is labelled on its track in the lowest channel that has it,
# at the left end, and so is every inner net on a track, which names it
# in the extracted netlist (the benches probe xota_tail and xota_g).
foreach net [concat $core_ports [lsort [lmap net $nets {expr {$net in $core_ports ? [continue] : $net}}]]] {
    set found 0
    for {set i 0} {$i <= $count && !$found} {incr i} {
        if {![dict exists $channels ch$i $net]} { continue }
        set x [lindex $spans([list ch$i $net]) 0]
        if {$net in $core_ports} {
            port_label $net ch$i $x
        } else {
            set y [track_y ch$i $net]
            box [coord [expr {$x-0.1}]] [coord [expr {$y-0.1}]] [coord [expr {$x+0.1}]] [coord [expr {$y+0.1}]]
            label $net FreeSans 0.2um 0 0 0 c metal3
        }
        set found 1
    }
    if {!$found} { error "layout: port $net has no track" }
}
draw_tracks

# Row widths, for balancing the rows
for {set i 0} {$i <= $count} {incr i} {
    puts "row [lindex $core_rows $i]: [format %.1f $width($i)] um wide"
}
save okaslew_core
writeall force
quit -noprompt
