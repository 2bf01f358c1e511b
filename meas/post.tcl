# Figures of one bench run from the tables its deck wrote: tclsh meas/post.tcl BENCH [DIR]

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable dir
    variable params
}

# PARAMETERS

# run.par holds "name value" lines that the deck echoed.
proc post::load_params {} {
    variable dir
    variable params
    set params [meas::read_pairs [file join $dir run.par]]
}

proc post::param {name} {
    variable params
    if {![dict exists $params $name]} {
        error "run.par has no $name"
    }
    return [dict get $params $name]
}

proc post::table {name} {
    variable dir
    return [meas::read_table [file join $dir $name]]
}

# Amplitude, peaking time and baseline of the pulse after the first rising
# marker edge in a table.
proc post::pulse_of {t {node v(out)} {after -1e99}} {
    set ts [meas::column $t time]
    set t0 [meas::edge $ts [meas::column $t v(mark)] rise $after]
    return [meas::pulse_peak $ts [meas::column $t $node] $t0 5e-6]
}

# Gain per electron from a positive pulse for the charge in fC.
proc post::volts_per_electron {amplitude charge_fc} {
    if {$amplitude <= 0} {
        error "OUT pulse is not positive ($amplitude V): wrong polarity"
    }
    return [expr {$amplitude / ($charge_fc * 1e-15 / $meas::q_e)}]
}

# Spread of the gains (a dict of I_DET in nA to gain) up to top nA, in percent
# of the gain at 1 nA; what names the runs in the error when 1 nA is missing.
proc post::gain_shift {gains what {top 10.0}} {
    set reference ""
    set values {}
    dict for {idet_na gain} $gains {
        if {$idet_na == 1} {
            set reference $gain
        }
        if {$idet_na <= $top} {
            lappend values $gain
        }
    }
    if {$reference eq ""} {
        error "no $what at 1 nA"
    }
    return [meas::spread_percent $values $reference]
}

# BENCHES

proc post::pulse {} {
    set q [param charge_fc]
    lassign [pulse_of [table pulse.dat]] amplitude tpeak baseline
    volts_per_electron $amplitude $q
    meas::say tpeak_us [expr {$tpeak * 1e6}]
    meas::say gain_mv_fc [expr {$amplitude * 1e3 / $q}]
    meas::say baseline_mv [expr {$baseline * 1e3}]
    # the mode's peaking time and gain against the 1 us mode's, same corner
    lassign [pulse_of [table pulse_ref.dat]] amplitude_ref tpeak_ref
    volts_per_electron $amplitude_ref $q
    meas::say tpeak_ratio [expr {$tpeak / $tpeak_ref}]
    meas::say gain_ratio [expr {$amplitude / $amplitude_ref}]
}

# Noise contributions by block: the first pattern that matches a device's
# total density claims it.
variable post::noise_groups {
    detector  *xdet.rshot
    reference *.xiref.*
    m1       *xfe.xm1*
    m2       *xfe.xm2*
    min      *xfe.xmin*
    swf_rsw  *xfe.x*sw*
    rf2      *xsh.xfb.xrf2*
    mode_sw  *.xfb.xm*
    r3       *xint.xfb.xr3.*
    r4       *xint.xfb.xr4.*
    r_out    *xint.xfb.xrout.*
    tia_amp  *xsh.xamp.*
    int_amp  *xint.xamp.*
    csa_amp  *xcsa.*
    bias     *xbias.*
}

# A device's total density, not one of its parts (thermal, 1/f, id, ...).
proc post::is_device_total {name} {
    if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
        return 0
    }
    if {[regexp {_(thermal|1overf)$} $name]} {
        return 0
    }
    if {[regexp {\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+$} $name]} {
        return 0
    }
    return 1
}

proc post::enc {} {
    variable noise_groups
    set q [param charge_fc]
    lassign [pulse_of [table pulse.dat]] amplitude
    set per_e [volts_per_electron $amplitude $q]

    set noise [table noise.dat]
    set freqs [meas::column $noise frequency]
    set total [meas::rms_from_density $freqs [meas::column $noise onoise_spectrum]]
    meas::say enc_e [meas::enc $total $per_e]
    meas::say noise_out_uv [expr {$total * 1e6}]

    set power [dict create]
    foreach {label pattern} $noise_groups {
        dict set power $label 0.0
    }
    dict set power other 0.0
    set core {}
    foreach name [dict keys $noise] {
        if {![is_device_total $name]} {
            continue
        }
        set rms [meas::rms_from_density $freqs [dict get $noise $name]]
        set label other
        if {[regexp -nocase {\.xfe\.(x[0-9]+)(\.|$)} $name -> device]} {
            # the extracted core: devices are numbered, groups come from the netlist
            if {$core eq ""} {
                variable dir
                set core [meas::core_groups [file join $dir cells.spice]]
            }
            set device [string tolower $device]
            if {[dict exists $core $device]} {
                set label [dict get $core $device]
            }
        } else {
            foreach {group pattern} $noise_groups {
                if {[string match -nocase $pattern $name]} {
                    set label $group
                    break
                }
            }
        }
        dict set power $label [expr {[dict get $power $label] + $rms * $rms}]
    }
    dict for {label p} $power {
        meas::say enc_${label}_e [meas::enc [expr {sqrt($p)}] $per_e]
    }
}

proc post::leak {} {
    set q [param charge_fc]
    set gains {}
    set csaout_max -1e99
    for {set k 1} {$k <= 4} {incr k} {
        set t [table leak_$k.dat]
        lassign [pulse_of $t] amplitude tpeak baseline
        volts_per_electron $amplitude $q
        set idet_na [expr {[param idet_$k] * 1e9}]
        dict set gains $idet_na [expr {$amplitude / $q}]
        set top [tcl::mathfunc::max {*}[meas::column $t v(xdut.csaout)]]
        set csaout_max [expr {max($csaout_max, $top)}]
        set tag [string map {. p} [format %g $idet_na]]
        meas::say gain_mv_fc_${tag}n [expr {$amplitude * 1e3 / $q}]
        meas::say baseline_mv_${tag}n [expr {$baseline * 1e3}]
    }
    meas::say gain_shift_pct [gain_shift $gains run]
    meas::say gain_shift_30n_pct [gain_shift $gains run 1e99]
    meas::say csaout_max_v $csaout_max

    # reset decay, small signal against the last pulse of a 50 fC train
    foreach name {small train} {
        set t [table decay_$name.dat]
        set ts [meas::column $t time]
        set csaout [meas::column $t v(xdut.csaout)]
        set mark [meas::column $t v(mark)]
        set first [meas::edge $ts $mark rise]
        set baseline [meas::mean_between $ts $csaout [expr {$first - 1e-6}] $first]
        set last $first
        while {![catch {meas::edge $ts $mark rise [expr {$last + 1e-6}]} next]} {
            set last $next
        }
        set tau($name) [meas::decay_time $ts $csaout $last $baseline]
        meas::say tau_${name}_us [expr {$tau($name) * 1e6}]
    }
    meas::say csaout_train_max_v [tcl::mathfunc::max {*}$csaout]
    meas::say tau_train_ratio [expr {$tau(train) / $tau(small)}]
}

# the gain of the 10 fC run at each leakage, from lin's points by leakage
proc post::lin_gains {by_leak} {
    set gains [dict create]
    dict for {idet_na points} $by_leak {
        foreach point $points {
            lassign $point q_fc amplitude
            if {abs($q_fc - 10.0) < 1e-6} {
                dict set gains $idet_na [expr {$amplitude / $q_fc}]
            }
        }
    }
    return $gains
}

proc post::lin {} {
    set runs [param runs]
    set by_leak [dict create]
    set shout_min 1e99
    set out_max -1e99
    set csaout_max -1e99
    set headroom 1e99
    for {set k 1} {$k <= $runs} {incr k} {
        set t [table lin_$k.dat]
        lassign [pulse_of $t] amplitude
        set idet_na [format %g [expr {[param idet_$k] * 1e9}]]
        set q_fc [expr {[param charge_$k] * 1e15}]
        dict lappend by_leak $idet_na [list $q_fc $amplitude]
        set shout_min [expr {min($shout_min, [tcl::mathfunc::min {*}[meas::column $t v(xdut.shout)]])}]
        set out_max [expr {max($out_max, [tcl::mathfunc::max {*}[meas::column $t v(out)]])}]
        set csaout_max [expr {max($csaout_max, [tcl::mathfunc::max {*}[meas::column $t v(xdut.csaout)]])}]
        set headroom [expr {min($headroom, [meas::least_headroom [meas::column $t csatop] [meas::column $t v(xdut.csaout)]])}]
    }
    set inls {}
    dict for {idet_na points} $by_leak {
        set charges {}
        set amplitudes {}
        foreach point $points {
            lappend charges [lindex $point 0]
            lappend amplitudes [lindex $point 1]
        }
        set inl [meas::inl_percent $charges $amplitudes]
        lappend inls $inl
        meas::say inl_pct_[string map {. p} $idet_na]n $inl
    }
    meas::say inl_pct [meas::worst $inls]
    # the gain of 10 fC, its spread over the leakage runs (I_DET at 0.1, 1 and 10 nA)
    # against its value at 1 nA; a run of one leakage has no spread
    if {[dict size $by_leak] > 1} {
        meas::say gain_shift_pct [gain_shift [lin_gains $by_leak] "10 fC run"]
    }
    meas::say shout_min_v $shout_min
    meas::say out_max_v $out_max
    meas::say csaout_max_v $csaout_max
    meas::say csa_headroom_mv [expr {$headroom * 1e3}]
}

proc post::ripple {} {
    set q [param charge_fc]
    set quiet [table pulse.dat]
    lassign [pulse_of $quiet] amplitude
    set per_e [volts_per_electron $amplitude $q]
    set qts [meas::column $quiet time]
    set t0 [meas::edge $qts [meas::column $quiet v(mark)] rise]

    # each node's deviation from its baseline in the quiet run, before its pulse
    set t [table ripple.dat]
    set ts [meas::column $t time]
    set start [expr {[param window_start_us] * 1e-6}]
    set stop [lindex $ts end]
    foreach {label node} {out v(out) csaout v(xdut.csaout) shout v(xdut.shout)} {
        set base [meas::mean_between $qts [meas::column $quiet $node] [expr {$t0 - 0.5e-6}] $t0]
        set peak($label) [meas::max_deviation $ts [meas::column $t $node] $base $start $stop]
        meas::say ${label}_ripple_uv [expr {$peak($label) * 1e6}]
    }
    meas::say ripple_e [expr {$peak(out) / $per_e}]

    # the pulse under ripple: the rippled run with the charge less the one without
    set p [table ripple_pulse.dat]
    set pts [meas::column $p time]
    if {[llength $pts] != [llength $ts]} {
        error "ripple_pulse.dat has [llength $pts] rows against [llength $ts] in ripple.dat"
    }
    set difference [lmap a [meas::column $p v(out)] b [meas::column $t v(out)] {expr {$a - $b}}]
    set t1 [meas::edge $pts [meas::column $p v(mark)] rise $start]
    lassign [meas::pulse_peak $pts $difference $t1 5e-6] rippled
    volts_per_electron $rippled $q
    meas::say gain_rippled_mv_fc [expr {$rippled * 1e3 / $q}]
    meas::say ripple_gain_err_pct [expr {100.0 * abs($rippled / $amplitude - 1.0)}]
}

proc post::wake {} {
    set q [param charge_fc]
    set t [table wake.dat]
    set ts [meas::column $t time]
    set release [meas::edge $ts [meas::column $t v(pd)] fall]
    set from [expr {$release + [param judged_from_us] * 1e-6}]
    meas::say ready_us [expr {([meas::edge $ts [meas::column $t v(ready)] rise] - $release) * 1e6}]
    meas::say cfrst_open_us [expr {([meas::edge $ts [meas::column $t v(xdut.cfrst)] fall] - $release) * 1e6}]

    # the first pulse is due at the judged time itself
    set errors {}
    set skip {}
    set after [expr {$from - 1e-6}]
    for {set n 1} {$n <= 2} {incr n} {
        set t0 [meas::edge $ts [meas::column $t v(mark)] rise $after]
        lassign [meas::pulse_peak $ts [meas::column $t v(out)] $t0 5e-6] a_out
        lassign [meas::pulse_peak $ts [meas::column $t v(outr)] $t0 5e-6] a_ref
        volts_per_electron $a_ref $q
        lappend errors [expr {100.0 * abs($a_out / $a_ref - 1.0)}]
        lappend skip [list [expr {$t0 - 0.05e-6}] [expr {$t0 + 12e-6}]]
        set after [expr {$t0 + 1e-6}]
    }
    meas::say gain_err_pct [meas::worst $errors]

    set difference {}
    foreach a [meas::column $t v(out)] b [meas::column $t v(outr)] {
        lappend difference [expr {$a - $b}]
    }
    set worst [meas::max_deviation $ts $difference 0.0 $from [lindex $ts end] $skip]
    meas::say baseline_err_mv [expr {$worst * 1e3}]

    # last, as a switch control that never falls has no edge
    meas::say swf_open_us [expr {([meas::edge $ts [meas::column $t v(xdut.xafe.cfrst_a)] fall] - $release) * 1e6}]
}

# Start-up benches (startup, startup_avdd_late, startup_ref_rest): OUT's
# settling from from_us (the supplies' start, AVDD's ramp end or PD's release)
# to within tolerance_mv of the always-on channel's end level. The record runs
# at least covers_us past from_us; OUT still outside the band at its end gives
# the record's length past from_us, a lower bound beyond covers_us, so that a
# row bounded by covers_us or less fails with a figure. A bench whose reference
# starts from rest also names reference_within_pct: its diode's current over
# the 0.5 us before the release must be that close to its end value, or the run
# does not test the rule of use and fails.
proc post::startup {} {
    variable params
    set t [table startup.dat]
    set ts [meas::column $t time]
    set end [lindex $ts end]
    set from [expr {[param from_us] * 1e-6}]
    set span_us [expr {($end - $from) * 1e6}]
    if {$span_us < [param covers_us]} {
        error [format "the record runs %.4g us past from_us, less than covers_us %s" $span_us [param covers_us]]
    }
    if {[dict exists $params reference_within_pct]} {
        set id [meas::column $t idiode]
        set at_release [meas::mean_between $ts $id [expr {$from - 0.5e-6}] $from]
        set final [meas::mean_between $ts $id [expr {$end - 20e-6}] $end]
        set err [expr {abs($at_release / $final - 1.0) * 100.0}]
        meas::say reference_err_pct $err
        if {$err > [param reference_within_pct]} {
            error [format "the reference is %.3g %% off its end value at the release, more than %s %%" $err [param reference_within_pct]]
        }
    }
    set settled [meas::mean_between $ts [meas::column $t v(outr)] [expr {$end - 20e-6}] $end]
    set tol [expr {[param tolerance_mv] * 1e-3}]
    try {
        set settle [meas::settle_time $ts [meas::column $t v(out)] $settled $tol $from]
    } trap {MEAS UNSETTLED} {} {
        set settle [expr {$end - $from}]
    }
    meas::say settle_us [expr {$settle * 1e6}]
    # a bench whose clock stops after the hold says ready_judged 0
    if {![dict exists $params ready_judged] || [param ready_judged]} {
        meas::say ready_us [expr {([meas::edge $ts [meas::column $t v(ready)] rise $from] - $from) * 1e6}]
    }
    if {[dict exists $t v(xdut.avddok)]} {
        meas::say flag_us [expr {([meas::edge $ts [meas::column $t v(xdut.avddok)] rise] - $from) * 1e6}]
    }
}

# TSEL changed and restored while active: a 10 fC pulse before the changes and
# one after, their gain and baseline against each other, and after each change
# the time until OUT is within 2 mV of the new mode's baseline (its mean over the
# 2 us before the next event).
proc post::mode_change {} {
    set q [param charge_fc]
    set changes {}
    for {set n 1} {$n <= [param changes]} {incr n} {
        lappend changes [expr {[param change_${n}_us] * 1e-6}]
    }
    set first [expr {[param first_pulse_us] * 1e-6}]
    set second [expr {[param second_pulse_us] * 1e-6}]
    set ends [concat [lrange $changes 1 end] [list $second]]
    set gain_errs {}
    set base_errs {}
    set settles {}
    for {set k 1} {$k <= [param runs]} {incr k} {
        set t [table mode_change_$k.dat]
        set ts [meas::column $t time]
        set out [meas::column $t v(out)]
        lassign [pulse_of $t v(out) [expr {$first - 1e-6}]] a1 tp1 b1
        lassign [pulse_of $t v(out) [expr {$second - 1e-6}]] a2 tp2 b2
        volts_per_electron $a1 $q
        volts_per_electron $a2 $q
        lappend gain_errs [expr {abs($a2 / $a1 - 1.0) * 100.0}]
        lappend base_errs [expr {abs($b2 - $b1) * 1e3}]
        set run_settles {}
        foreach tc $changes te $ends {
            set ref [meas::mean_between $ts $out [expr {$te - 2e-6}] $te]
            set last [expr {[lsearch -bisect -real $ts $te] - 1}]
            lappend run_settles [meas::settle_time [lrange $ts 0 $last] [lrange $out 0 $last] $ref 2e-3 $tc]
        }
        lappend settles {*}$run_settles
        set tag [string map {. p} [format %g [expr {[param idet_$k] * 1e9}]]]
        meas::say settle_us_${tag}n [expr {[meas::worst $run_settles] * 1e6}]
    }
    meas::say restore_gain_err_pct [meas::worst $gain_errs]
    meas::say restore_baseline_mv [meas::worst $base_errs]
    meas::say settle_us [expr {[meas::worst $settles] * 1e6}]
}

# The test pulse: the charge that a falling step on TP gives, referred through
# the gain of the detector's own 10 fC pulse in the first run; OUT per volt of
# TP; and the step with TPEN low against the enabled step of the same size.
proc post::tp {} {
    set q [param charge_fc]
    foreach k {1 2 3} {
        set tables($k) [table tp_$k.dat]
    }
    lassign [pulse_of $tables(1)] a_det
    volts_per_electron $a_det $q
    set per_fc [expr {$a_det / $q}]
    foreach k {1 2 3} {
        set t $tables($k)
        set ts [meas::column $t time]
        set out [meas::column $t v(out)]
        set t_step [meas::edge $ts [meas::column $t v(tp)] fall -1e99 0.1]
        set dv [param tpdv_$k]
        set tag [string map {. p} [format %g $dv]]v
        if {[param tpen_$k]} {
            lassign [meas::pulse_peak $ts $out $t_step 5e-6] a
            if {$a <= 0} {
                error "test pulse for a $dv V step is not positive ($a V): wrong polarity"
            }
            set enabled($dv) $a
            meas::say q_${tag}_fc [expr {$a / $per_fc}]
            meas::say gain_${tag}_mv_v [expr {$a * 1e3 / $dv}]
        } else {
            if {![info exists enabled($dv)]} {
                error "no enabled run with a $dv V step before the disabled one"
            }
            set base [meas::mean_between $ts $out [expr {$t_step - 0.5e-6}] $t_step]
            set dev [meas::max_deviation $ts $out $base $t_step [expr {$t_step + 5e-6}]]
            meas::say off_${tag}_pct [expr {100.0 * $dev / $enabled($dv)}]
        }
    }
}

proc post::stab {} {
    foreach loop {csa tia int csa_hold} {
        set tv [table stab_${loop}_v.dat]
        set ti [table stab_${loop}_i.dat]
        set freqs [meas::column $tv frequency]
        set gains {}
        foreach vr [meas::column $tv vr] vi [meas::column $tv vi] ir [meas::column $tv ir] ii [meas::column $tv ii] \
                vr2 [meas::column $ti vr] vi2 [meas::column $ti vi] ir2 [meas::column $ti ir] ii2 [meas::column $ti ii] {
            lappend gains [meas::tian_loop_gain [list $vr $vi] [list $ir $ii] [list $vr2 $vi2] [list $ir2 $ii2]]
        }
        lassign [meas::phase_margin $freqs $gains] fc pm
        meas::say pm_${loop}_deg $pm
        meas::say fc_${loop}_mhz [expr {$fc * 1e-6}]
    }
}

# MAIN

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh meas/post.tcl BENCH \[DIR\]"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set post::dir [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set post::dir $env(SIGNOFF_DIR)
} else {
    puts stderr "post $bench: no run folder (SIGNOFF_DIR unset)"
    exit 2
}
if {[info commands post::$bench] eq ""} {
    puts stderr "post: no bench $bench"
    exit 2
}
if {[catch {post::load_params; post::$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
