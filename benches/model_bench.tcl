set bench_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $bench_dir] model extract.tcl]
source [file join $bench_dir settle.tcl]
source [file join $bench_dir wake.tcl]

namespace eval bench {
    variable root [file dirname $bench_dir]
    # What the settle deck writes for the settling measurements
    variable settle_vectors {vsrc v(vsrc) vout v(vout) clk v(clk_in)}
}

proc bench::required {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model bench: $name is not set"
    }
    return $env($name)
}

proc bench::read_file {path} {
    if {![file exists $path]} {
        error "model bench: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECKS

# Splits a bench deck into its netlist, with each of its own includes
# resolved through includes (a file's tail to an absolute path, or "" to
# drop it), and the tran line of its control block. The title line goes.
proc bench::deck_parts {text includes} {
    set lines [split $text "\n"]
    set netlist {}
    set tran ""
    set in_control 0
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]
        if {[string match -nocase .control* $trimmed]} {
            set in_control 1
            continue
        }
        if {[string match -nocase .endc* $trimmed]} {
            set in_control 0
            continue
        }
        if {$in_control} {
            if {[regexp -nocase {^tran\s} $trimmed]} {
                if {$tran ne ""} {
                    error "model bench: the deck has two tran lines"
                }
                set tran $trimmed
            }
            continue
        }
        if {[string match -nocase .end $trimmed]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $trimmed -> file]} {
            set tail [file tail $file]
            if {![dict exists $includes $tail]} {
                error "model bench: the deck includes $file, which has no replacement"
            }
            set replacement [dict get $includes $tail]
            if {$replacement ne ""} {
                lappend netlist ".include $replacement"
            }
            continue
        }
        lappend netlist $line
    }
    if {$tran eq ""} {
        error "model bench: the deck has no tran line"
    }
    return [list [join $netlist "\n"] $tran]
}

# A deck of the bench's stimulus around either buffer, which writes the
# named vectors to table.
proc bench::transient_deck {title heads text dut vectors table} {
    variable root
    set includes [dict create \
        okaslew_core.spice "" \
        okaslew_buffer.spice $dut \
        adc_load.spice [file join $root benches adc_load.spice] \
        trim_mid.spice [file join $root benches trim_mid.spice]]
    lassign [deck_parts $text $includes] netlist tran

    set deck [list "* $title"]
    foreach head $heads {
        lappend deck ".include $head"
    }
    lappend deck $netlist .control
    set saves {}
    set names {}
    foreach {name expression} $vectors {
        foreach vector [regexp -all -inline {v\([^)]*\)} $expression] {
            if {$vector ni $saves} {
                lappend saves $vector
            }
        }
        lappend names $name
    }
    lappend deck "save [join $saves]" $tran
    foreach {name expression} $vectors {
        lappend deck "let $name = $expression"
    }
    lappend deck "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend deck "wrdata $table [join $names]" .endc .end
    return "[join $deck \n]\n"
}

proc bench::block_deck {title heads path params} {
    variable root
    set includes [dict create \
        okaslew_amp.spice [file join $root spice okaslew_amp.spice] \
        trim_mid.spice [file join $root benches trim_mid.spice]]
    set lines [split [read_file $path] "\n"]
    set deck [list "* $title"]
    foreach head $heads {
        lappend deck ".include $head"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} [string trim $line] -> file]} {
            set tail [file tail $file]
            if {![dict exists $includes $tail]} {
                error "model bench: $path includes $file, which has no replacement"
            }
            set line ".include [dict get $includes $tail]"
        } elseif {[regexp -nocase {^\.param\s} [string trim $line]] && [dict size $params] > 0} {
            set pairs {}
            dict for {name value} $params {
                lappend pairs "$name=$value"
            }
            set line ".param [join $pairs]"
        }
        lappend deck $line
    }
    return "[join $deck \n]\n"
}

# RUNS

# ngspice must start the way sign-off starts it: its start-up file sets
# the kit's compatibility mode, which this check reads back.
proc bench::check_output {deck_name output} {
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "model bench: $deck_name: $line"
        }
    }
    if {![string match "*Compatibility modes selected: hs*" $output]} {
        error "model bench: ngspice ran $deck_name without sign-off's start-up file"
    }
}

proc bench::ngspice {directory deck_name text} {
    set path [file join $directory $deck_name]
    write_file $path $text
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    write_file [file rootname $path].log $output
    if {$status} {
        error "model bench: ngspice failed on $deck_name\n[string range $output end-2000 end]"
    }
    check_output $deck_name $output
    return $output
}

# name = value lines, each value one or more numbers.
proc bench::printed {output names} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(.+)$} $line -> name rest]} {
            set numbers [regexp -all -inline {\S+} $rest]
            set ok 1
            foreach number $numbers {
                if {![string is double -strict $number]} {
                    set ok 0
                }
            }
            if {$ok} {
                dict set values $name $numbers
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model bench: ngspice printed no $name"
        }
    }
    return $values
}

# Every name = numbers line of that name, in order.
proc bench::printed_rows {output name} {
    set rows {}
    foreach line [split $output "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(.+)\$" $line -> rest]} {
            lappend rows [regexp -all -inline {\S+} $rest]
        }
    }
    if {[llength $rows] == 0} {
        error "model bench: ngspice printed no $name"
    }
    return $rows
}

# MODEL CARD

proc bench::model_card {params} {
    variable root
    set lines [list "* okaslew_buffer as its Verilog-A model, parameters extracted by the model bench"]
    lappend lines ".subckt okaslew_buffer VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN VOUT"
    lappend lines "nbuffer VDD VSS IBIAS PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN VOUT okaslew_va"
    set card ".model okaslew_va okaslew_buffer"
    foreach name [lsort [dict keys $params]] {
        append card "\n+ $name=[format %.6g [dict get $params $name]]"
    }
    lappend lines $card ".ends okaslew_buffer"
    return "[join $lines \n]\n"
}

# EXTRACTION

# The block runs: the closed loop at rest, then the stages, detectors and
# wake with X and OUT held. The release ramps run at the transistors'
# own 20 to 80% slew rates from the settle run.
proc bench::extract {directory heads slew_rise slew_fall} {
    variable root
    set output [ngspice $directory rest.spice \
        [block_deck "okaslew model blocks at rest" $heads \
             [file join $root benches model_rest.spice] {}]]
    set rest [printed $output {vx0_v vout0_v vos_mv vibias_v iq_ua vos40_mv ipd_na vx_pd_v}]
    set vx0 [dict get $rest vx0_v]
    set vout0 [dict get $rest vout0_v]

    set params [dict create vx0 $vx0 vout0 $vout0 sr_rise $slew_rise sr_fall $slew_fall]
    set output [ngspice $directory stages.spice \
        [block_deck "okaslew model blocks, X and OUT held" $heads \
             [file join $root benches model_stages.spice] $params]]
    set ac [printed $output {ac_held_yx ac_held_vm ac_driven_yx ac_driven_yout ac_stage_gm
                             ac_tail_inn ac_tail_inp}]

    set table [measure::read_table [file join $directory stage1.dat]]
    set stage1 [model::fit_stage1 [measure::column $table vd] [measure::column $table isink_x]]

    set table [measure::read_table [file join $directory stage2.dat]]
    set stage2 [model::fit_stage2 [measure::column $table vx] [measure::column $table iout] \
                    [measure::column $table isink_x] $vx0]

    set vdd [bench::required SIGNOFF_VDD]
    set half [expr {0.5 * $vdd}]
    set table [measure::read_table [file join $directory boost_up.dat]]
    set up [model::fit_detector [measure::column $table vd] [measure::column $table up] \
                [measure::column $table iout] $half 1]
    set table [measure::read_table [file join $directory boost_dn.dat]]
    set dn [model::fit_detector [measure::column $table vd] [measure::column $table dn] \
                [measure::column $table iout] $half -1]
    set levels {}
    set up_steps {}
    set dn_steps {}
    foreach row [printed_rows $output boost_out] {
        lassign $row level up_step dn_step
        lappend levels $level
        lappend up_steps $up_step
        lappend dn_steps $dn_step
    }
    set up_line [model::fit_boost_slope $levels $up_steps $vout0]
    set dn_line [model::fit_boost_slope $levels $dn_steps $vout0]
    set ro1 [dict get $stage2 ro1]
    set levels {0.04 0.06 0.08 0.1 0.12 0.15 0.2 0.3}
    set thresholds {}
    foreach level $levels {
        set table [measure::read_table [file join $directory threshold_$level.dat]]
        lappend thresholds [model::threshold_at [measure::column $table vd] \
                                [measure::column $table up] $half]
    }
    set collapse [model::fit_threshold_collapse $levels $thresholds [dict get $up vsw] -0.3]
    set table [measure::read_table [file join $directory boost_up_x.dat]]
    dict set up x [model::fit_boost_x [measure::column $table vx] [measure::column $table miller] \
                       [measure::column $table isink_x] $vx0 $stage1 $ro1 1]
    set table [measure::read_table [file join $directory boost_dn_x.dat]]
    dict set dn x [model::fit_boost_x [measure::column $table vx] [measure::column $table miller] \
                       [measure::column $table isink_x] $vx0 $stage1 $ro1 -1]

    set tau_stage [model::fit_stage_pole [dict get $ac ac_stage_gm] 10e6]
    set c_tail [model::fit_tail [dict get $ac ac_tail_inn] [dict get $ac ac_tail_inp] 0.12 \
                    $stage1 $tau_stage 10e6]

    set compensation [model::fit_compensation [dict get $ac ac_held_yx] [dict get $ac ac_held_vm] \
                          [dict get $ac ac_driven_yx] [dict get $ac ac_driven_yout] 10e6]

    set table [measure::read_table [file join $directory transient.dat]]
    set wake_load [model::fit_wake $table iout 0 1.0e-6]
    set wake_stage [model::fit_wake $table isink_x 1.2e-6 2.1e-6]
    # Each kick is read over the time the transistors' boost takes to
    # slew the settle step.
    set kick_up [model::fit_boost_kick $table iout up $half 4.9e-6 [expr {0.5 / $slew_rise}] \
                     $up_line $vout0]
    set kick_dn [model::fit_boost_kick $table iout dn $half 5.5e-6 [expr {0.5 / $slew_fall}] \
                     $dn_line $vout0 -1 [expr {0.5 / $slew_fall}]]
    set level [dict get $kick_dn out]
    set held_dn [expr {[dict get $dn_line current] * (1.0 + [dict get $dn_line slope] * ($level - $vout0))
                       * (1.0 + [dict get $kick_dn kick])}]
    set edge_dn [model::fit_edge_slope $table 5.6e-6 0.3 0.65 $vout0 -1]
    set sink_dn [model::fit_sink_kick [dict get $dn_line current] $level $vout0 $edge_dn $held_dn]
    set miller_lag [expr {[dict get $compensation rz] * [dict get $compensation cc]}]
    foreach name {up dn} sign {1 -1} step {4.9e-6 5.5e-6} slew [list $slew_rise $slew_fall] {
        set sweep [measure::read_table [file join $directory boost_${name}_x.dat]]
        set held [model::interpolate [measure::column $sweep vx] [measure::column $sweep isink_x] $vx0]
        set dc [expr {$sign * ($held - [model::stage1_current $stage1 [expr {$sign * 0.3}]])}]
        set stage [expr {$sign * [model::stage1_current $stage1 [expr {$sign * 0.5}]]}]
        set kick_${name}_x [model::fit_boost_x_kick $table $name $half $step [expr {0.5 / $slew}] \
                                $miller_lag $stage $dc $sign]
    }
    # A FIRE_B lag at or below zero, where FIRE_B moves with FIRE, is
    # taken as 10 ps.
    set bar_up [model::fit_switch_lags $table up up_b $half 4.85e-6]
    set bar_dn [model::fit_switch_lags $table dn dn_b $half 5.45e-6]
    set delays_up [model::fit_delays $table up $half [dict get $up vsw] 1 4.85e-6]
    set delays_dn [model::fit_delays $table dn $half [dict get $dn vsw] -1 5.45e-6]
    set tau_knee [model::fit_knee_lag $table $half $collapse [dict get $up vsw] \
                      [dict get $delays_up on] 6.25e-6 6.5e-6]
    # The model adds the rising detector's own delay after its group's
    # level, so that delay is taken off the group's times.
    set wake_detector [model::fit_wake $table up 2.3e-6 3.3e-6 1 [dict get $delays_up on]]
    set isrc [dict get $stage2 isrc]
    set rise_end [expr {5.0e-6 + 0.55 / $slew_rise}]
    set fall_end [expr {5.6e-6 + 0.55 / $slew_fall}]
    set kick_rise [model::fit_load_kick $table $rise_end 0.55 [expr {$rise_end + 40e-9}] 5.29e-6 $isrc]
    set load_pd [model::fit_load_pd $table 300e-9 5.0e-6 $rise_end]
    set kick_fall [model::fit_load_kick $table $fall_end -0.55 [expr {$fall_end + 40e-9}] 6.19e-6 $isrc]

    set vos [expr {[dict get $rest vos_mv] * 1e-3}]
    set trim_step [expr {([dict get $rest vos40_mv] - [dict get $rest vos_mv]) * 1e-3 / 8.0}]
    # The bench's own reference supply feeds IBIAS, so the VDD figures
    # are the buffer's alone.
    set model [dict create \
        gm1 [dict get $stage1 gm1] \
        itail_sink [dict get $stage1 itail_sink] \
        itail_source [dict get $stage1 itail_source] \
        tau_stage $tau_stage \
        c_tail $c_tail \
        ro1 [dict get $stage2 ro1] \
        cx [dict get $compensation cx] \
        vx0 $vx0 \
        vos $vos \
        trim_step $trim_step \
        cc [dict get $compensation cc] \
        cgd [dict get $compensation cgd] \
        rz [dict get $compensation rz] \
        isrc [dict get $stage2 isrc] \
        vt2 [dict get $stage2 vt2] \
        m2_softness [dict get $stage2 m2_softness] \
        cout [dict get $compensation cout] \
        load_kick [expr {0.5 * ([dict get $kick_rise gain] + [dict get $kick_fall gain])}] \
        tau_load [expr {0.5 * ([dict get $kick_rise tau] + [dict get $kick_fall tau])}] \
        load_pd $load_pd \
        vsw_up [dict get $up vsw] \
        vsw_dn [dict get $dn vsw] \
        vsw_knee [dict get $collapse knee] \
        vsw_knee_width [dict get $collapse width] \
        vsw_drop [dict get $collapse drop] \
        tau_knee $tau_knee \
        tau_up_on [dict get $delays_up tau_on] \
        tau_up_off [dict get $delays_up tau_off] \
        tau_dn_on [dict get $delays_dn tau_on] \
        tau_dn_off [dict get $delays_dn tau_off] \
        tau_up_bar_on [expr {max([dict get $bar_up on], 10e-12) / log(2.0)}] \
        tau_up_bar_off [expr {max([dict get $bar_up off], 10e-12) / log(2.0)}] \
        tau_dn_bar_on [expr {max([dict get $bar_dn on], 10e-12) / log(2.0)}] \
        tau_dn_bar_off [expr {max([dict get $bar_dn off], 10e-12) / log(2.0)}] \
        iup_out [dict get $up_line current] \
        iup_x [dict get $up x] \
        idn_out [dict get $dn_line current] \
        idn_x [dict get $dn x] \
        vout0 $vout0 \
        up_slope [dict get $up_line slope] \
        dn_slope [dict get $sink_dn slope] \
        up_kick [dict get $kick_up kick] \
        up_x_kick $kick_up_x \
        dn_x_kick $kick_dn_x \
        dn_kick [dict get $sink_dn kick] \
        rbias [expr {[dict get $rest vibias_v] / 10e-6}] \
        iq [expr {[dict get $rest iq_ua] * 1e-6}] \
        ipd [expr {max([dict get $rest ipd_na], 0.0) * 1e-9}] \
        wake_load_rate [dict get $wake_load rate] \
        wake_load_on [dict get $wake_load on] \
        wake_stage_rate [dict get $wake_stage rate] \
        wake_stage_on [dict get $wake_stage on] \
        wake_detector_rate [dict get $wake_detector rate] \
        wake_detector_on [dict get $wake_detector on] \
        vx_pd [dict get $rest vx_pd_v]]
    return [dict create model $model gm2 [dict get $stage2 gm2] \
                detect_up [dict get $delays_up on] release_up [dict get $delays_up off] \
                detect_dn [dict get $delays_dn on] release_dn [dict get $delays_dn off] \
                bar_up_on [dict get $bar_up on] bar_up_off [dict get $bar_up off] \
                bar_dn_on [dict get $bar_dn on] bar_dn_off [dict get $bar_dn off] \
                wake_load_t50 [dict get $wake_load t50] wake_stage_t50 [dict get $wake_stage t50] \
                wake_detector_t50 [dict get $wake_detector t50]]
}

# Figures of the extraction, in the units that the datasheet uses.
proc bench::report_parameters {extraction} {
    set model [dict get $extraction model]
    foreach {name key scale} {
        gm1_us gm1 1e6
        itail_sink_ua itail_sink 1e6
        itail_source_ua itail_source 1e6
        tau_stage_ns tau_stage 1e9
        c_tail_pf c_tail 1e12
        ro1_mohm ro1 1e-6
        cx_pf cx 1e12
        cc_pf cc 1e12
        cgd_pf cgd 1e12
        rz_kohm rz 1e-3
        isrc_ua isrc 1e6
        cout_pf cout 1e12
        load_kick_pct_v load_kick 1e2
        tau_load_ns tau_load 1e9
        load_pd_v load_pd 1
        vsw_up_mv vsw_up 1e3
        vsw_dn_mv vsw_dn 1e3
        vsw_knee_mv vsw_knee 1e3
        tau_knee_ns tau_knee 1e9
        boost_up_out_ua iup_out 1e6
        boost_up_x_ua iup_x 1e6
        boost_dn_out_ua idn_out 1e6
        boost_dn_x_ua idn_x 1e6
        boost_up_kick_pct up_kick 1e2
        boost_dn_kick_pct_v dn_kick 1e2
        boost_up_x_kick_pct up_x_kick 1e2
        boost_dn_x_kick_pct dn_x_kick 1e2
        trim_step_uv trim_step 1e6
        vos_mv vos 1e3
        iq_ua iq 1e6
    } {
        measure::report $name [expr {[dict get $model $key] * $scale}]
    }
    foreach {name key scale} {
        gm2_us gm2 1e6
        detect_up_ns detect_up 1e9
        release_up_ns release_up 1e9
        detect_dn_ns detect_dn 1e9
        release_dn_ns release_dn 1e9
        bar_up_on_ns bar_up_on 1e9
        bar_up_off_ns bar_up_off 1e9
        bar_dn_on_ns bar_dn_on 1e9
        bar_dn_off_ns bar_dn_off 1e9
        wake_load_ns wake_load_t50 1e9
        wake_stage_ns wake_stage_t50 1e9
        wake_detector_ns wake_detector_t50 1e9
    } {
        measure::report $name [expr {[dict get $extraction $key] * $scale}]
    }
}

# COMPARISON

proc bench::percent_error {model transistors} {
    if {$transistors <= 0} {
        error "model bench: the transistors' time is $transistors"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Runs the settle deck around the transistors with probes besides the
# settle vectors, extracts the model's parameters with the release ramps
# at the transistors' slew rates, and writes the model card. Returns the
# transistors' settle times, the extraction and the card's path.
proc bench::fit_model {directory heads probes} {
    variable root
    variable settle_vectors
    set settle_deck [read_file [file join $root benches settle.spice]]
    ngspice $directory settle_transistors.spice \
        [transient_deck "okaslew settle, transistors" $heads $settle_deck \
             [file join $root spice okaslew_buffer.spice] \
             [concat $settle_vectors $probes] settle_transistors.dat]
    set transistors [settle_times [measure::read_table [file join $directory settle_transistors.dat]]]
    set extraction [extract $directory $heads \
                        [dict get $transistors rise slew] [dict get $transistors fall slew]]
    set card [file join $directory model_card.spice]
    write_file $card [model_card [dict get $extraction model]]
    return [dict create transistors $transistors extraction $extraction card $card]
}

proc bench::main {} {
    variable root
    set directory [file normalize [required SIGNOFF_DIR]]
    set header [required SIGNOFF_HEADER]
    set netlist [required SIGNOFF_NETLIST]
    global env
    set cells [file join [required PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set transistor_heads [list $header $netlist $cells]
    set buffer [file join $root spice okaslew_buffer.spice]

    set settle_deck [read_file [file join $root benches settle.spice]]
    set wake_deck [read_file [file join $root benches wake.spice]]
    # The model's lag nodes run from 0 to 1, so they are scaled to the
    # supply like the detectors' outputs.
    set transistor_probes {vx v(xdut.x) miller v(xdut.xamp.xcore.miller) up v(xdut.xamp.xcore.up) dn v(xdut.xamp.xcore.dn)}
    set model_probes {vx v(n.xdut.nbuffer#x) miller v(n.xdut.nbuffer#miller) up v(vdd)*v(n.xdut.nbuffer#up) dn v(vdd)*v(n.xdut.nbuffer#dn)}
    variable settle_vectors
    set wake_vectors {pd v(pd) vout v(vout)}

    # TRANSISTORS AND EXTRACTION
    set fit [fit_model $directory $transistor_heads $transistor_probes]
    set transistors [dict get $fit transistors]
    set extraction [dict get $fit extraction]
    set model_card [dict get $fit card]
    ngspice $directory wake_transistors.spice \
        [transient_deck "okaslew wake, transistors" $transistor_heads $wake_deck \
             $buffer [concat $wake_vectors $transistor_probes] wake_transistors.dat]
    set transistor_wake [wake_time [measure::read_table [file join $directory wake_transistors.dat]]]
    report_parameters $extraction

    # MODEL
    set model_heads [list $header $cells]
    ngspice $directory settle_model.spice \
        [transient_deck "okaslew settle, model" $model_heads $settle_deck \
             $model_card [concat $settle_vectors $model_probes] settle_model.dat]
    set model [settle_times [measure::read_table [file join $directory settle_model.dat]]]
    ngspice $directory wake_model.spice \
        [transient_deck "okaslew wake, model" $model_heads $wake_deck \
             $model_card [concat $wake_vectors $model_probes] wake_model.dat]
    set model_wake [wake_time [measure::read_table [file join $directory wake_model.dat]]]

    set errors {}
    foreach edge {rise fall} {
        set t [dict get $transistors $edge settle]
        set m [dict get $model $edge settle]
        measure::report transistor_settle_${edge}_ns [expr {$t * 1e9}]
        measure::report model_settle_${edge}_ns [expr {$m * 1e9}]
        measure::report transistor_slew_${edge}_vus [expr {[dict get $transistors $edge slew] * 1e-6}]
        measure::report model_slew_${edge}_vus [expr {[dict get $model $edge slew] * 1e-6}]
        lappend errors [percent_error $m $t]
    }
    measure::report settle_error_pct [measure::worst $errors]

    set t [dict get $transistor_wake settle]
    set m [dict get $model_wake settle]
    measure::report transistor_wake_ns [expr {$t * 1e9}]
    measure::report model_wake_ns [expr {$m * 1e9}]
    measure::report wake_error_pct [percent_error $m $t]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch bench::main message]} {
        puts stderr $message
        exit 1
    }
}
