source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval model {
    namespace export *
}

# CURVE HELPERS

# Slope of a least-squares line through the samples with x within
# half_width of centre.
proc model::local_slope {xs ys centre half_width} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        if {abs($x - $centre) > $half_width} {
            continue
        }
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    if {$count < 3} {
        error "model: fewer than three samples within $half_width of $centre"
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 0} {
        error "model: no spread in x around $centre"
    }
    return [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
}

# Sweeps may run downwards, so the samples are put in increasing x first.
proc model::sorted {xs ys} {
    set pairs {}
    foreach x $xs y $ys {
        lappend pairs [list $x $y]
    }
    set sorted_x {}
    set sorted_y {}
    foreach pair [lsort -real -index 0 $pairs] {
        lappend sorted_x [lindex $pair 0]
        lappend sorted_y [lindex $pair 1]
    }
    return [list $sorted_x $sorted_y]
}

proc model::interpolate {xs ys x} {
    lassign [sorted $xs $ys] xs ys
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "model: $x lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    return [measure::value_at $xs $ys $x]
}

# First x, in sweep order, where ys crosses level.
proc model::sweep_crossing {xs ys level} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set y0 [expr {[lindex $ys [expr {$i - 1}]] - $level}]
        set y1 [expr {[lindex $ys $i] - $level}]
        if {($y0 < 0 && $y1 >= 0) || ($y0 > 0 && $y1 <= 0)} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "model: the sweep never crosses $level"
}

# Bisection for a monotonic function given as a command prefix.
proc model::solve {function target low high} {
    set f_low [expr {[{*}$function $low] - $target}]
    set f_high [expr {[{*}$function $high] - $target}]
    if {$f_low * $f_high > 0} {
        error "model: no solution for $function = $target between $low and $high"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [expr {[{*}$function $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc model::softplus {x} {
    return [expr {max($x, 0.0) + log(1.0 + exp(-abs($x)))}]
}

# FIRST STAGE

# The current that the first stage sinks from X against the input
# difference, with X held where the closed loop puts it. The model's
# stage is a tanh on each side of its zero with its own limit, because
# the folded stage sinks up to the tail current but sources only the
# fold current.
proc model::limit_current {gm excess limit} {
    return [expr {$limit * tanh($gm * $excess / $limit)}]
}

proc model::fit_stage1 {vd current} {
    lassign [sorted $vd $current] vd current
    set zero [sweep_crossing $vd $current 0.0]
    set gm [local_slope $vd $current $zero 5e-3]
    if {$gm <= 0} {
        error "model: the first stage's transconductance is $gm, not positive"
    }
    set high [lindex $vd end]
    set low [lindex $vd 0]
    set top [lindex $current end]
    set bottom [lindex $current 0]
    if {$top <= 0 || $bottom >= 0} {
        error "model: the first stage's current does not change sign over the sweep"
    }
    # A limit beyond gm times the excess is out of reach of a tanh.
    set positive [solve [list model::limit_current $gm [expr {$high - $zero}]] $top \
                      [expr {1.0001 * $top}] [expr {1e3 * $top}]]
    set negative [solve [list model::limit_current $gm [expr {$zero - $low}]] [expr {-$bottom}] \
                      [expr {-1.0001 * $bottom}] [expr {-1e3 * $bottom}]]
    return [dict create gm1 $gm vd0 $zero itail_sink $positive itail_source $negative]
}

proc model::stage1_current {fit vd} {
    set excess [expr {$vd - [dict get $fit vd0]}]
    set gm [dict get $fit gm1]
    if {$excess >= 0} {
        return [limit_current $gm $excess [dict get $fit itail_sink]]
    }
    return [expr {-[limit_current $gm [expr {-$excess}] [dict get $fit itail_source]]}]
}

# The stage's own pole from the phase of its transconductance, with X
# held, at frequency.
proc model::fit_stage_pole {gm frequency} {
    lassign $gm gm_re gm_im
    if {$gm_re <= 0 || $gm_im > 0} {
        error "model: the first stage's transconductance reads $gm_re + j $gm_im S"
    }
    return [expr {-$gm_im / ($gm_re * 2.0 * acos(-1.0) * $frequency)}]
}

# The pair's tail node, from OUT driven alone with X held, at an input
# difference of side and of -side. The model's tail is a softmin of the
# inputs of width w = itail_sink / (2 gm1), so OUT moves it by the
# conducting share f = (1 + tanh(e / 2w)) / 2, and its charging current
# comes off the sinking side only, weighted f tanh(e / 2w). The stage's
# own response to OUT lags by its pole, which is taken out of the
# quadrature difference through the in-phase one.
proc model::tail_share {fit vd} {
    set width [expr {[dict get $fit itail_sink] / (2.0 * [dict get $fit gm1])}]
    set split [expr {tanh(($vd - [dict get $fit vd0]) / (2.0 * $width))}]
    set conducting [expr {0.5 * (1.0 + $split)}]
    return [expr {$conducting * $conducting * $split}]
}

proc model::fit_tail {conducting idle side stage1 tau_stage frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    lassign $conducting on_re on_im
    lassign $idle off_re off_im
    set quadrature [expr {($on_im - $off_im) + ($on_re - $off_re) * $omega * $tau_stage}]
    set share [expr {[tail_share $stage1 $side] - [tail_share $stage1 [expr {-$side}]]}]
    if {$share <= 0} {
        error "model: the tail's share does not grow with the input difference ($share)"
    }
    return [expr {max(-$quadrature / ($omega * $share), 0.0)}]
}

# SECOND STAGE

# M2 follows I = I0 (softplus((vx - vt) / s) / softplus((vx0 - vt) / s))^2,
# which is square law above threshold and exponential below it. For a
# given softness s the threshold is set by the measured transconductance
# at vx0, where M2 carries the load's current.
proc model::m2_gm {softness vx0 current vt} {
    set argument [expr {($vx0 - $vt) / $softness}]
    set logistic [expr {1.0 / (1.0 + exp(-$argument))}]
    return [expr {2.0 * $current * $logistic / ($softness * [softplus $argument])}]
}

proc model::m2_current {softness vt vx0 current vx} {
    return [expr {$current * pow([softplus [expr {($vx - $vt) / $softness}]]
                                 / [softplus [expr {($vx0 - $vt) / $softness}]], 2)}]
}

proc model::m2_threshold {softness vx0 current gm2} {
    # The transconductance falls as the threshold drops below vx0, to
    # 2 I / (vx0 - vt) far below.
    return [solve [list model::m2_gm $softness $vx0 $current] $gm2 \
                [expr {$vx0 - 20.0 * $current / $gm2}] [expr {$vx0 + 8.0 * $softness}]]
}

# The current at vx0 + 80 mV, where X goes while the boost slews,
# picks the softness.
proc model::m2_error {vx0 current gm2 target softness} {
    set vt [m2_threshold $softness $vx0 $current $gm2]
    return [m2_current $softness $vt $vx0 $current [expr {$vx0 + 0.08}]]
}

proc model::fit_stage2 {vx iout isink_x vx0} {
    lassign [sorted $vx $iout] vx_sorted iout_sorted
    set source [lindex $iout_sorted 0]
    if {$source <= 0} {
        error "model: the load current with M2 off is $source, not positive"
    }
    set gm2 [expr {-([interpolate $vx_sorted $iout_sorted [expr {$vx0 + 5e-3}]]
                     - [interpolate $vx_sorted $iout_sorted [expr {$vx0 - 5e-3}]]) / 10e-3}]
    if {$gm2 <= 0} {
        error "model: M2's transconductance is $gm2, not positive"
    }
    set high [expr {$source - [interpolate $vx_sorted $iout_sorted [expr {$vx0 + 0.08}]]}]
    # Far below threshold the transconductance tends to 2 I / s, so the
    # softness lies under that.
    set softness [solve [list model::m2_error $vx0 $source $gm2 $high] $high \
                      0.01 [expr {0.98 * 2.0 * $source / $gm2}]]
    set vt [m2_threshold $softness $vx0 $source $gm2]

    lassign [sorted $vx $isink_x] vx_sorted isink_sorted
    set conductance [local_slope $vx_sorted $isink_sorted $vx0 10e-3]
    if {$conductance <= 0} {
        error "model: the conductance at X is $conductance, not positive"
    }
    return [dict create isrc $source gm2 $gm2 vt2 $vt m2_softness $softness \
                ro1 [expr {1.0 / $conductance}]]
}

# DETECTORS AND BOOST

# The threshold is where the detector's output crosses half the supply,
# and the OUT-side magnitude is the step in OUT's held current between
# just below it and 0.3 V of input difference.
proc model::fit_detector {vd fire iout half sign} {
    set threshold [sweep_crossing $vd $fire $half]
    set below [expr {$threshold - $sign * 20e-3}]
    set driven [expr {$sign * 0.3}]
    set total [interpolate $vd $iout $driven]
    set step [expr {$total - [interpolate $vd $iout $below]}]
    return [dict create vsw [expr {abs($threshold)}] out [expr {abs($step)}] out_total $total]
}

# The X-side magnitude is X's held current at 0.3 V of input difference,
# read where MILLER sits at rest (vx0), less the first stage's saturated
# current there and its output conductance.
proc model::fit_boost_x {vx miller isink_x vx0 stage1 ro1 sign} {
    lassign [sorted $miller $vx] miller_sorted vx_sorted
    set x_level [interpolate $miller_sorted $vx_sorted $vx0]
    set current [interpolate $vx $isink_x $x_level]
    set stage [expr {[stage1_current $stage1 [expr {$sign * 0.3}]] + ($x_level - $vx0) / $ro1}]
    return [expr {abs($current - $stage)}]
}

# The OUT-side boost against OUT, a least-squares line through the
# held steps, given at the reference level with its relative slope.
proc model::fit_boost_slope {levels currents reference} {
    set count [llength $levels]
    if {$count < 2} {
        error "model: the boost is read at fewer than two levels of OUT"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $levels y $currents {
        set y [expr {abs($y)}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 0} {
        error "model: the levels of OUT have no spread"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set current [expr {($sum_y + $slope * ($count * $reference - $sum_x)) / $count}]
    if {$current <= 0} {
        error "model: the boost at $reference V of OUT is $current"
    }
    return [dict create current $current slope [expr {$slope / $current}]]
}

# The held step's boost in the transient against the DC line (from
# fit_boost_slope, given at reference) at the same level of OUT. Firing
# kicks the sources' gate lines, which recover far more slowly than an
# edge lasts, so the held current is averaged over width from the
# detector's firing, less what it held before the step. sign -1 reads a
# current out of OUT as positive.
proc model::fit_boost_kick {table column fire_name half step width line reference {sign 1} {delay 0.0}} {
    set time [measure::column $table time]
    set current {}
    foreach value [measure::column $table $column] {
        lappend current [expr {$sign * $value}]
    }
    set before [measure::mean $time $current [expr {$step - 50e-9}] $step]
    set fired [expr {[measure::first_crossing $time [measure::column $table $fire_name] $half rise $step]
                     + $delay}]
    set during [measure::mean $time $current $fired [expr {$fired + $width}]]
    set level [measure::mean $time [measure::column $table out] $fired [expr {$fired + $width}]]
    set dc [expr {[dict get $line current] * (1.0 + [dict get $line slope] * ($level - $reference))}]
    return [dict create kick [expr {($during - $before) / $dc - 1.0}] out $level]
}

# The falling sink's switch runs in triode, so while the sink is kicked
# its drain follows OUT down and it loses current faster than its DC
# line shows. The held ramp of OUT at the transistors' slew rate gives
# that slope. With X held, MILLER's current divides between Rz and Cc,
# so the sink is OUT's held current less X's, up to the constant
# currents of the ramp's capacitances. The slope is given relative to
# the sink at reference, taking the held current just before the ramp
# as the sink at the ramp's start.
proc model::fit_edge_slope {table start low high reference {sign 1}} {
    set time [measure::column $table time]
    set out [measure::column $table out]
    set iout [measure::column $table iout]
    set levels {}
    set sink {}
    foreach t $time level $out a $iout b [measure::column $table isink_x] {
        if {$t < $start || $level < $low || $level > $high} {
            continue
        }
        lappend levels $level
        lappend sink [expr {$sign * ($a - $b)}]
    }
    set slope [local_slope $levels $sink [expr {0.5 * ($low + $high)}] [expr {0.5 * ($high - $low)}]]
    set held [expr {$sign * [measure::mean $time $iout [expr {$start - 10e-9}] $start]}]
    set level [expr {$held + $slope * ($reference - [measure::value_at $time $out $start])}]
    if {$level <= 0} {
        error "model: the sink at $reference V of OUT reads $level A"
    }
    return [expr {$slope / $level}]
}

# The falling sink is idn_out (1 + slope (V - reference)) (1 + kick V).
# Given its current held at level of OUT and its relative slope edge at
# reference, the kick is solved for and the line's slope is what the
# edge leaves to it.
proc model::sink_current {current level reference edge kick} {
    set slope [expr {$edge - $kick / (1.0 + $kick * $reference)}]
    return [expr {$current * (1.0 + $slope * ($level - $reference)) * (1.0 + $kick * $level)}]
}

proc model::fit_sink_kick {current level reference edge held} {
    if {[sink_current $current $level $reference $edge 0.0] >= $held} {
        return [dict create kick 0.0 slope [expr {($held / $current - 1.0) / ($level - $reference)}]]
    }
    set kick [solve [list model::sink_current $current $level $reference $edge] $held 0.0 20.0]
    return [dict create kick $kick slope [expr {$edge - $kick / (1.0 + $kick * $reference)}]]
}

# The X-side sources' kicks likewise, from X's held current. With X and
# OUT held that current reaches X through Rz with MILLER on Cc, a lag of
# Rz Cc, which is taken out before the average. stage is the first
# stage's own share of the step and dc the source's DC current with X
# at the same level.
proc model::fit_boost_x_kick {table fire_name half step width lag stage dc {sign 1}} {
    set time [measure::column $table time]
    set current {}
    foreach value [measure::column $table isink_x] {
        lappend current [expr {$sign * $value}]
    }
    set before [measure::mean $time $current [expr {$step - 50e-9}] $step]
    set source [undo_lag $time [running_mean $time $current 0.5e-9] $lag]
    set fired [measure::first_crossing $time [measure::column $table $fire_name] $half rise $step]
    set during [measure::mean $time $source $fired [expr {$fired + $width}]]
    if {$dc <= 0} {
        error "model: the X-side boost's DC current is $dc"
    }
    return [expr {($during - $before - $stage) / $dc - 1.0}]
}

# A signal seen through a first-order lag tau is the seen one plus tau
# times its slope.
proc model::undo_lag {times values tau} {
    set count [llength $times]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {max($i - 1, 0)}]
        set high [expr {min($i + 1, $count - 1)}]
        set span [expr {[lindex $times $high] - [lindex $times $low]}]
        set slope [expr {$span > 0 ? ([lindex $values $high] - [lindex $values $low]) / $span : 0.0}]
        lappend result [expr {[lindex $values $i] + $tau * $slope}]
    }
    return $result
}

# The threshold's collapse near VSS takes hold through a lag: OUT is
# taken down past the knee with VIN held, and the lag is the one with
# which the model's threshold is passed the detection delay before the
# detector fires. A detector that fires on its full threshold leaves the
# lag unseen, and it is then taken as nil.
proc model::knee_crossing {time vin out collapse vsw tau from to} {
    set drop [dict get $collapse drop]
    set lagged ""
    set previous ""
    foreach t $time a $vin b $out {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        set share [expr {$drop / (1.0 + exp(min(max(($b - [dict get $collapse knee]) / [dict get $collapse width], -50.0), 50.0)))}]
        if {$lagged eq ""} {
            set lagged $share
        } else {
            set lagged [expr {$lagged + ($share - $lagged) * (1.0 - exp(-($t - $previous) / $tau))}]
        }
        set previous $t
        if {$a - $b > $vsw - $lagged} {
            return $t
        }
    }
    return $to
}

proc model::fit_knee_lag {table half collapse vsw detect from to} {
    set time [measure::column $table time]
    set vin [measure::column $table vin]
    set out [measure::column $table out]
    set fired [measure::crossings $time [measure::column $table up] $half rise $from $to]
    if {[llength $fired] == 0} {
        error "model: the rising detector never fires as OUT is taken past the knee"
    }
    set target [expr {[lindex $fired 0] - $detect}]
    set low 1e-12
    set high 1e-6
    if {[knee_crossing $time $vin $out $collapse $vsw $low $from $to] >= $target} {
        return $low
    }
    if {[knee_crossing $time $vin $out $collapse $vsw $high $from $to] <= $target} {
        return $low
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[knee_crossing $time $vin $out $collapse $vsw $middle $from $to] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# The rising detector's threshold against the level of OUT. A detector
# already fired at the start of a sweep has its threshold at or below
# the sweep's start, which is taken as the threshold.
proc model::threshold_at {vd fire half} {
    if {[lindex $fire 0] > $half} {
        return [lindex $vd 0]
    }
    return [sweep_crossing $vd $fire $half]
}

# vsw_eff = vsw - drop / (1 + exp((out - knee) / width)), with drop set
# so that far below the knee the threshold reaches floor. knee and width
# are found by least squares on a grid.
proc model::fit_threshold_collapse {levels thresholds vsw floor} {
    set drop [expr {$vsw - $floor}]
    set best ""
    for {set knee -0.1} {$knee <= 0.3} {set knee [expr {$knee + 1e-3}]} {
        foreach width {0.005 0.0075 0.01 0.015 0.02 0.03 0.04 0.05} {
            set sum 0.0
            foreach level $levels threshold $thresholds {
                set model [expr {$vsw - $drop / (1.0 + exp(($level - $knee) / $width))}]
                set sum [expr {$sum + ($model - $threshold) ** 2}]
            }
            if {$best eq "" || $sum < [lindex $best 0]} {
                set best [list $sum $knee $width]
            }
        }
    }
    return [dict create knee [lindex $best 1] width [lindex $best 2] drop $drop]
}

# COMPENSATION

# held: X driven with OUT held, so X sees Rz and Cc in series to ground,
# M2's gate-drain capacitance beside them and its own capacitance.
# driven: X, OUT and INP driven together, which leaves X's own
# capacitance. MILLER has no capacitance of its own to speak of, so Rz
# carries the drop (1 - vm) in phase, Cc the current of Rz, and the rest
# of the branch's quadrature current is the gate-drain capacitance.
proc model::fit_compensation {held_yx held_vm driven_yx driven_yout frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    lassign $held_yx held_re held_im
    lassign $held_vm vm_re vm_im
    lassign $driven_yx driven_re driven_im
    lassign $driven_yout out_re out_im

    set branch_re [expr {$held_re - $driven_re}]
    set branch_im [expr {$held_im - $driven_im}]
    set drop_re [expr {1.0 - $vm_re}]
    set drop_im [expr {-$vm_im}]
    if {$branch_re <= 0 || $drop_re <= 0} {
        error "model: the Rz and Cc branch reads $branch_re S in phase with a drop of $drop_re V"
    }
    set rz [expr {$drop_re / $branch_re}]

    # Rz Cc = (1 - vm) / (j omega vm), real where MILLER has no load
    set magnitude [expr {$vm_re * $vm_re + $vm_im * $vm_im}]
    set product [expr {($drop_im * $vm_re - $drop_re * $vm_im) / ($omega * $magnitude)}]
    if {$product <= 0} {
        error "model: the Rz and Cc branch gives a time constant of $product s"
    }
    set cgd [expr {($branch_im - $drop_im / $rz) / $omega}]
    return [dict create rz $rz cc [expr {$product / $rz}] cgd [expr {max($cgd, 0.0)}] \
                cx [expr {$driven_im / $omega}] cout [expr {$out_im / $omega}]]
}

# DELAYS

# Detection runs from the input difference crossing the threshold to the
# detector's output crossing half the supply; release likewise on the
# way back. sign is 1 for the rising detector and -1 for the falling one.
# The model's lag node is squared at half swing, which a first-order lag
# reaches after ln 2 of its time constant.
proc model::fit_delays {table fire_name half vsw sign from} {
    set time [measure::column $table time]
    set vin [measure::column $table vin]
    set out [measure::column $table out]
    set fire [measure::column $table $fire_name]
    set difference {}
    foreach a $vin b $out {
        lappend difference [expr {$sign * ($a - $b)}]
    }
    set armed [measure::first_crossing $time $difference $vsw rise $from]
    set fired [measure::first_crossing $time $fire $half rise $armed]
    set disarmed [measure::first_crossing $time $difference $vsw fall $fired]
    set released [measure::first_crossing $time $fire $half fall $disarmed]
    return [dict create on [expr {$fired - $armed}] off [expr {$released - $disarmed}] \
                tau_on [expr {($fired - $armed) / log(2.0)}] \
                tau_off [expr {($released - $disarmed) / log(2.0)}]]
}

# FIRE_B is FIRE through one more inverter, so the switches it drives
# close and open later. Each lag runs from FIRE crossing half the supply
# to FIRE_B crossing it the other way, at firing and at release.
proc model::fit_switch_lags {table fire_name bar_name half from} {
    set time [measure::column $table time]
    set fire [measure::column $table $fire_name]
    set bar [measure::column $table $bar_name]
    set fired [measure::first_crossing $time $fire $half rise $from]
    set closed [measure::first_crossing $time $bar $half fall $from]
    set released [measure::first_crossing $time $fire $half fall $fired]
    set opened [measure::first_crossing $time $bar $half rise $closed]
    return [dict create on [expr {$closed - $fired}] off [expr {$opened - $released}]]
}

# LOAD LINE

# After a step of OUT the load's current returns as c + A exp(-t / tau).
# Three equally spaced window means give tau and A, and A is taken back
# to the end of the step. The gain is the relative change of the load
# current per volt of step, positive where a rising step lowers it.
proc model::fit_load_kick {table step_end step from to source} {
    set time [measure::column $table time]
    set current [measure::column $table iout]
    set span [expr {($to - $from) / 3.0}]
    set width [expr {0.5 * $span}]
    foreach k {0 1 2} {
        set start [expr {$from + $k * $span}]
        set mean($k) [measure::mean $time $current $start [expr {$start + $width}]]
    }
    set early [expr {$mean(0) - $mean(1)}]
    set late [expr {$mean(1) - $mean(2)}]
    if {$early * $late <= 0 || abs($early) <= abs($late)} {
        error "model: the load current after the step does not decay ($mean(0), $mean(1), $mean(2))"
    }
    set tau [expr {$span / log($early / $late)}]
    # early / (1 - exp(-span / tau)) is the decaying part's mean over the
    # first window, which is its value at from times the window's average.
    set mean_first [expr {$early / (1.0 - exp(-$span / $tau))}]
    set at_from [expr {$mean_first * ($width / $tau) / (1.0 - exp(-$width / $tau))}]
    set at_step [expr {$at_from * exp(($from - $step_end) / $tau)}]
    return [dict create tau $tau gain [expr {-$at_step / ($source * $step)}]]
}

# In power-down the load's gate line rests on its keeper, and PD's edge
# lifts it most of the way back through the head switch. Where it then
# stands against its awake level, at release + 10 ns, is given in volts
# of OUT by the line's own rise over the rising ramp of OUT.
proc model::fit_load_pd {table release ramp_start ramp_end} {
    set time [measure::column $table time]
    set line [measure::column $table pload2]
    set out [measure::column $table out]
    set swing [expr {[measure::value_at $time $out $ramp_end] - [measure::value_at $time $out $ramp_start]}]
    if {$swing <= 0} {
        error "model: OUT does not rise over the ramp ($swing V)"
    }
    set coupling [expr {([measure::value_at $time $line $ramp_end]
                         - [measure::value_at $time $line $ramp_start]) / $swing}]
    if {$coupling <= 0} {
        error "model: the load's gate line does not follow OUT ($coupling V/V)"
    }
    set awake [measure::mean $time $line [expr {$release + 600e-9}] [expr {$release + 700e-9}]]
    set after [measure::value_at $time $line [expr {$release + 10e-9}]]
    return [expr {($after - $awake) / $coupling}]
}

# WAKE

# Each of the model's bias levels ramps at its rate once PD falls, and
# its currents rise in proportion beyond its threshold (on). Between 10
# and 90% the current rises over 0.8 (1 - on) / rate, and it reaches half
# at (on + 0.5 (1 - on)) / rate.
# sign -1 reads a current that falls on wake as one that rises. advance
# is a lag that the model adds after the group's level, such as a
# detector's own detection delay, and is taken off each time.
# The held source's current rings at the simulator's step, so it is
# averaged over a window of 10 ns before its levels are timed; the
# levels themselves come from the samples as they are.
proc model::running_mean {times values half_width} {
    # Integral of the samples from the first, by trapezoids
    set count [llength $times]
    set integral [list 0.0]
    set sum 0.0
    for {set i 1} {$i < $count} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
        lappend integral $sum
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    # low and high index the samples at or just past each window's ends
    set low 0
    set high 0
    foreach t $times value $values {
        set a [expr {max($first, $t - $half_width)}]
        set b [expr {min($last, $t + $half_width)}]
        if {$b <= $a} {
            lappend result $value
            continue
        }
        while {$low < $count - 1 && [lindex $times $low] < $a} { incr low }
        while {$high < $count - 1 && [lindex $times $high] < $b} { incr high }
        set area [expr {[integral_at $times $integral $high $b] - [integral_at $times $integral $low $a]}]
        lappend result [expr {$area / ($b - $a)}]
    }
    return $result
}

# The integral at time t, where sample index is the first at or past t
proc model::integral_at {times integral index t} {
    if {$index == 0} { return [lindex $integral 0] }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set i0 [lindex $integral $index-1]
    set i1 [lindex $integral $index]
    if {$t1 == $t0} { return $i1 }
    return [expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}]
}

proc model::fit_wake {table column from to {sign 1} {advance 0.0}} {
    set time [measure::column $table time]
    set pd [measure::column $table pd]
    set current {}
    foreach value [measure::column $table $column] {
        lappend current [expr {$sign * $value}]
    }
    set smooth [running_mean $time $current 5e-9]
    lassign [measure::extremes $time $pd $from $to] pd_low pd_high
    set release [measure::first_crossing $time $pd [expr {0.5 * ($pd_low + $pd_high)}] fall $from]
    # Asleep is read 10 ns before the PD edge, because the edge itself
    # kicks the held currents.
    set asleep [measure::value_at $time $current [expr {$release - 10e-9}]]
    set awake [measure::mean $time $current [expr {$to - 50e-9}] $to]
    set swing [expr {$awake - $asleep}]
    if {$swing <= 0} {
        error "model: $column does not rise on wake ($asleep to $awake)"
    }
    # The PD edge and the detectors' first firing kick the currents
    # briefly, so each level is timed at its last upward crossing.
    # A group whose bias is held through power-down is awake as soon as
    # its switches close, which can be before the PD edge's midpoint.
    foreach fraction {0.1 0.5 0.9} {
        set level [expr {$asleep + $fraction * $swing}]
        set found [measure::crossings $time $smooth $level rise [expr {$release - 10e-9}] $to]
        if {[llength $found] == 0} {
            error "model: $column never crosses $fraction of its swing on wake"
        }
        set at($fraction) [expr {max([lindex $found end] - $release - $advance, 0.0)}]
    }
    if {$at(0.5) < 2e-9} {
        return [dict create rate 5e8 on 0.0 t50 $at(0.5)]
    }
    set rise [expr {($at(0.9) - $at(0.1)) / 0.8}]
    set full [expr {$at(0.5) + 0.5 * $rise}]
    set on [expr {1.0 - $rise / $full}]
    # A current that starts at the PD edge and rises more slowly than the
    # ramp gives a threshold below zero, which the model cannot hold: the
    # threshold is then zero and the rate keeps the half-way time.
    if {$on < 0.0} {
        return [dict create rate [expr {0.5 / $at(0.5)}] on 0.0 t50 $at(0.5)]
    }
    return [dict create rate [expr {1.0 / $full}] on $on t50 $at(0.5)]
}
