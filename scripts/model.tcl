source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set decks [file join $model::root benches model]
set u_t [expr {$model::k_b * ($temp + 273.15) / $model::q_e}]
set q_signal 10e-15
# the band of the fits: the 1 us pulse's content, kept for the 0.5 and 2 us
# modes
set f_lo 10e3
set f_hi 3e6
set i_det 1e-9

proc deck {name {params {}}} {
    global dir decks header netlist
    return [model::run_deck $dir $name [file join $decks $name.sp] $header $netlist $params]
}

proc table {deck file} {
    global dir
    return [meas::read_table [file join $dir $deck $file]]
}

# The peaking-time modes beside 1 us: tsel and the suffix of their figures and
# parameters (the model's names: sh_r_05, sh_r_2)
set modes {0.5 05 2 2}

# The real and imaginary columns NAME_re and NAME_im of an inverting stage's
# AC table, sign turned, so that its fits see a positive gain.
proc inverted {t name} {
    set re [lmap x [meas::column $t ${name}_re] {expr {-$x}}]
    set im [lmap x [meas::column $t ${name}_im] {expr {-$x}}]
    return [list $re $im]
}

# The band of an inverting stage's response NAME_re, NAME_im in table T, sign
# turned: three lists, frequencies, real and imaginary parts.
proc inverted_band {t name} {
    lassign [inverted $t $name] re im
    return [model::band [meas::column $t frequency] $re $im $::f_lo $::f_hi]
}

# One peaking-time mode's blocks: csa.sp, shaper.sp and integ.sp at tsel, the
# 1 nA level alone, in folders csa_TAG, shaper_TAG and integ_TAG. The charge
# amplifier fitted as at 1 us, in the mode (its load, the shaper's input
# impedance, follows the mode); the passives as at 1 us for comparison (at
# 2 us the shaper's network R_F2 (1 + tz s) / ((1 + tau2 s)(1 + tx s)) with
# the branch); the real stages fitted as the model takes them. N_C is C_O/C_F.
# Returns the model's parameters with the suffix _TAG.
proc mode_fits {tsel tag blocks freqs n_c} {
    global dir decks header netlist
    set branch [expr {$tsel > 1.5}]
    model::run_deck $dir csa_$tag [file join $decks csa.sp] $header $netlist [dict create tsel $tsel leaks 0]
    set t [table csa_$tag csa_ac.dat]
    if {[meas::column $t frequency] ne $freqs} {
        error "csa deck at tsel $tsel ran on other frequencies"
    }
    lassign [model::band $freqs [meas::column $t h_re] [meas::column $t h_im] $::f_lo $::f_hi] fs rs is
    set fit [model::fit_lowpass $fs $rs $is 2]
    lassign $fit k a1 a2
    set csa [dict create csa_k0 [expr {$k / $n_c}] csa_a1 $a1 csa_a2 $a2]
    meas::say csa_charge_gain_$tag $k
    meas::say csa_rise_${tag}_ns [expr {$a1 * 1e9}]
    meas::say csa_fit_err_${tag}_pct [expr {100 * [model::fit_error $fs $rs $is $fit]}]

    set params [dict merge $blocks [dict create tsel $tsel leaks 0]]
    model::run_deck $dir shaper_$tag [file join $decks shaper.sp] $header $netlist $params
    model::run_deck $dir integ_$tag [file join $decks integ.sp] $header $netlist $params
    set ts [table shaper_$tag shaper_ac.dat]
    set ti [table integ_$tag integ_ac.dat]
    if {[meas::column $ts frequency] ne $freqs || [meas::column $ti frequency] ne $freqs} {
        error "shaper or integ deck at tsel $tsel ran on other frequencies"
    }

    # the passives
    lassign [inverted_band $ts zi] fs rs is
    if {$branch} {
        lassign [model::fit_rational $fs $rs $is 1 2] r_f2 bs cs
        lassign [model::two_poles {*}$cs] tau2 tx
        meas::say tz_${tag}_ns [expr {[lindex $bs 0] * 1e9}]
        meas::say tx_${tag}_ns [expr {$tx * 1e9}]
    } else {
        lassign [model::fit_lowpass $fs $rs $is 1] r_f2 tau2
    }
    meas::say r_f2_${tag}_kohm [expr {$r_f2 * 1e-3}]
    meas::say tau2_${tag}_us [expr {$tau2 * 1e6}]
    lassign [inverted_band $ti hi] fs rs is
    lassign [model::fit_lowpass $fs $rs $is 2] a_i p1 p2
    lassign [model::two_poles $p1 $p2] tau3 tau_out
    meas::say a_i_$tag $a_i
    meas::say tau3_${tag}_us [expr {$tau3 * 1e6}]
    meas::say tau_out_passive_${tag}_ns [expr {$tau_out * 1e9}]

    # the real stages
    set sh [model::fit_shaper {*}[inverted_band $ts z] $branch]
    set in [model::fit_integ {*}[inverted_band $ti h]]
    meas::say sh_r_${tag}_kohm [expr {[dict get $sh sh_r] * 1e-3}]
    meas::say sh_tau_${tag}_us [expr {[dict get $sh sh_tau] * 1e6}]
    if {$branch} {
        meas::say sh_tz_${tag}_ns [expr {[dict get $sh sh_tz] * 1e9}]
        meas::say sh_tx_${tag}_ns [expr {[dict get $sh sh_tx] * 1e9}]
    }
    meas::say sh_rise_${tag}_ns [expr {[dict get $sh sh_a1] * 1e9}]
    meas::say sh_fit_err_${tag}_pct [expr {100 * [dict get $sh err]}]
    meas::say int_a_$tag [dict get $in int_a]
    meas::say int_tau_${tag}_us [expr {[dict get $in int_tau] * 1e6}]
    meas::say tau_out_${tag}_ns [expr {[dict get $in int_tauo] * 1e9}]
    meas::say int_rise_${tag}_ns [expr {[dict get $in int_a1] * 1e9}]
    meas::say int_fit_err_${tag}_pct [expr {100 * [dict get $in err]}]

    set params {}
    dict for {name value} [dict merge $csa [dict remove $sh err] [dict remove $in err]] {
        dict set params ${name}_$tag $value
    }
    return $params
}

proc main {} {
    global dir u_t q_signal i_det temp vdd
    set par [dict create temp_c $temp avdd_nom $vdd]

    # LEVELS: the channel's operating point against I_DET, ripple, power-down
    set log [deck levels]
    set ops [dict create]
    foreach op [model::echoed $log level_op 1] {
        dict set ops [format %g [lindex [dict get $op key] 1]] $op
    }
    if {![dict exists $ops 1e-09]} {
        error "levels: no operating point at 1 nA"
    }
    set op1 [dict get $ops 1e-09]
    set ripple [lindex [model::echoed $log level_ripple 1] 0]
    set pd [lindex [model::echoed $log level_pd 0] 0]
    dict set par v_in [dict get $op1 in]
    dict set par vgg [dict get $op1 vgg]
    dict set par out_pd [dict get $pd out]
    dict set par rip_re [dict get $ripple re]
    dict set par rip_im [dict get $ripple im]
    dict set par rip_f [lindex [dict get $ripple key] 1]

    # CORE: M1's and M2's law, C_F and C_O, the switch
    set v_in [dict get $op1 in]
    set log [deck core [dict create vin $v_in vshin [dict get $op1 shin] vgg [dict get $op1 vgg] \
                            vfold [dict get $op1 fold] vcs [dict get $op1 csaout]]]
    set caps [lindex [model::echoed $log core_caps 1] 0]
    set c_f [dict get $caps c_f]
    set n_c [expr {[dict get $caps c_o] / $c_f}]
    dict set par c_f $c_f
    dict set par n_c $n_c
    set law [table core law.dat]
    set vsgs {}; set ims {}
    set n_i ""
    set prev ""
    foreach vsd [meas::column $law v-sweep] i1 [meas::column $law i_m1] i2 [meas::column $law i_m2] {
        set vsg [expr {$vsd + $v_in - [dict get $op1 vgg]}]
        if {$vsd >= 0.15 && $i1 >= 30e-12 && $i1 <= 5e-6} {
            lappend vsgs $vsg
            lappend ims $i1
        }
        # where M1 carries 1 nA: M2's copy of a change of M1's current,
        # dI_M2/dI_M1, and what M2 carries beyond it (a leakage of its
        # drains), I_M2 - n_i I_M1
        if {$prev ne "" && [lindex $prev 0] < $i_det && $i1 >= $i_det} {
            lassign $prev p1 p2
            set u [expr {($i_det - $p1) / ($i1 - $p1)}]
            set i2_at [expr {$p2 + $u * ($i2 - $p2)}]
            set n_i [expr {($i2 - $p2) / ($i1 - $p1)}]
            set i_m2_off [expr {$i2_at - $n_i * $i_det}]
            set n_ratio [expr {$i2_at / $i_det}]
        }
        set prev [list $i1 $i2]
    }
    if {$n_i eq ""} {
        error "core: M1 never reaches 1 nA in the sweep"
    }
    lassign [model::fit_ekv $vsgs $ims $u_t] i_s v_t n worst
    dict set par ekv_is $i_s
    dict set par ekv_vt $v_t
    dict set par ekv_n $n
    dict set par n_i $n_i
    dict set par i_m2_off $i_m2_off
    dict set par m1_aeta [expr {$n / 2.0}]
    set sw [table core switch.dat]
    dict set par r_sw [expr {1.0 / [model::slope [meas::column $sw v-sweep] [meas::column $sw i_sw]]}]
    meas::say c_f_ff [expr {$c_f * 1e15}]
    meas::say n_c $n_c
    meas::say n_i $n_i
    meas::say n_i_ratio $n_ratio
    meas::say i_m2_off_pa [expr {$i_m2_off * 1e12}]
    meas::say m1_vt_v $v_t
    meas::say m1_n $n
    meas::say m1_fit_err_mv [expr {$worst * 1e3}]
    meas::say r_sw_mohm [expr {[dict get $par r_sw] * 1e-6}]

    # CHARGE AMPLIFIER: detector current to SHIN current, N k0 / (1 + a1 s +
    # a2 s^2) over the band that the 1 us pulse uses (10 kHz to 3 MHz)
    deck csa
    set csa_runs [dict create 0.1e-9 csa_ac_0p1n.dat 1e-9 csa_ac.dat 10e-9 csa_ac_10n.dat 30e-9 csa_ac_30n.dat]
    set t [table csa csa_ac.dat]
    lassign [model::band [meas::column $t frequency] [meas::column $t h_re] [meas::column $t h_im] $::f_lo $::f_hi] fs rs is
    set fit [model::fit_lowpass $fs $rs $is 2]
    lassign $fit k a1 a2
    dict set par csa_k0 [expr {$k / $n_c}]
    dict set par csa_a1 $a1
    dict set par csa_a2 $a2
    meas::say csa_charge_gain $k
    meas::say csa_rise_ns [expr {$a1 * 1e9}]
    meas::say csa_fit_err_pct [expr {100 * [model::fit_error $fs $rs $is $fit]}]

    # SHAPER: SHIN current to SHOUT, -R_F2 / ((1 + tau2 s)(1 + a1 s + a2 s^2))
    # fitted to the real response; its passives alone around an ideal
    # amplifier give R_F2 and tau2 = R_F2 C_F2 for comparison
    set blocks [dict create nidet [expr {$n_i * $i_det}] c_o [dict get $caps c_o] \
                    vcs [dict get $op1 csaout] vshin [dict get $op1 shin] vshout [dict get $op1 shout]]
    deck shaper $blocks
    set t [table shaper shaper_ac.dat]
    set freqs [meas::column $t frequency]
    lassign [inverted $t zi] zi_re zi_im
    lassign [model::band $freqs $zi_re $zi_im $::f_lo $::f_hi] fs rs is
    lassign [model::fit_lowpass $fs $rs $is 1] r_f2 tau2
    lassign [inverted $t z] z_re z_im
    set sh_freqs $freqs
    set sh_h [lmap r $z_re i $z_im {list $r $i}]
    set sh [model::fit_shaper {*}[inverted_band $t z] 0]
    set par [dict merge $par [dict remove $sh err]]
    meas::say r_f2_kohm [expr {$r_f2 * 1e-3}]
    meas::say tau2_us [expr {$tau2 * 1e6}]
    meas::say sh_r_kohm [expr {[dict get $sh sh_r] * 1e-3}]
    meas::say sh_tau_us [expr {[dict get $sh sh_tau] * 1e6}]
    meas::say sh_rise_ns [expr {[dict get $sh sh_a1] * 1e9}]
    meas::say sh_fit_err_pct [expr {100 * [dict get $sh err]}]

    # INTEGRATOR: SHOUT to OUT, fitted as A_I / ((1 + tau3 s)(1 + tau_out s)
    # (1 + tau_r s)): the network's pole, the output pole (R_OUT and the
    # op-amp's output resistance into C_OUT and the load) and the rise. Its
    # passives alone around an ideal amplifier give A_I, tau3 and R_OUT
    # (C_OUT + load) for comparison.
    deck integ $blocks
    set t [table integ integ_ac.dat]
    set freqs [meas::column $t frequency]
    lassign [inverted $t hi] hi_re hi_im
    lassign [model::band $freqs $hi_re $hi_im $::f_lo $::f_hi] fs rs is
    lassign [model::fit_lowpass $fs $rs $is 2] a_i p1 p2
    lassign [model::two_poles $p1 $p2] tau3 tau_out
    lassign [inverted $t h] h_re h_im
    if {$freqs ne $sh_freqs} {
        error "integ and shaper decks ran on different frequencies"
    }
    set int_h [lmap r $h_re i $h_im {list $r $i}]
    set in [model::fit_integ {*}[inverted_band $t h]]
    set par [dict merge $par [dict remove $in err]]
    meas::say a_i $a_i
    meas::say tau3_us [expr {$tau3 * 1e6}]
    meas::say tau_out_passive_ns [expr {$tau_out * 1e9}]
    meas::say int_a [dict get $in int_a]
    meas::say int_tau_us [expr {[dict get $in int_tau] * 1e6}]
    meas::say tau_out_ns [expr {[dict get $in int_tauo] * 1e9}]
    meas::say int_rise_ns [expr {[dict get $in int_a1] * 1e9}]
    meas::say int_fit_err_pct [expr {100 * [dict get $in err]}]

    # THE OTHER PEAKING TIMES: the charge amplifier's, the shaper's and the
    # integrator's decks at the 1 nA level in the 0.5 and 2 us modes, fitted
    # as at 1 us; at 2 us the shaper with the zero and the pole of its branch
    # R_SX C_F2X. The share against the level and the stages' gain at the
    # leakage stay the 1 us mode's.
    foreach {tsel tag} $::modes {
        set par [dict merge $par [mode_fits $tsel $tag $blocks $sh_freqs $n_c]]
    }

    # THE STAGES' STATIC LAWS on their loads (DC sweep of the current into
    # SHIN): the incremental transimpedance against SHOUT's level over what the
    # pulses use (SHOUT 0.30 to 0.54 V), and the integrator's incremental gain
    # against OUT's level (up to 1.4 V), each as its largest deviation from
    # its value at the 1 nA level
    set t [table integ integ_dc.dat]
    lassign [model::static_law_dev [meas::column $t i-sweep] [meas::column $t v(shout)] \
                 [expr {$n_i * $i_det + $i_m2_off}] 0.30 0.54] sh_dev
    lassign [model::static_law_dev [meas::column $t v(shout)] [meas::column $t v(out)] \
                 [dict get $op1 shout] 0.5 1.4] int_dev
    meas::say sh_law_dev_pct [expr {100 * $sh_dev}]
    meas::say int_law_dev_pct [expr {100 * $int_dev}]

    # THE CHARGE AMPLIFIER'S SHARE AGAINST CSAOUT'S LEVEL: its response at
    # 0.1, 1, 10 and 30 nA with the reset's doublet that the model makes itself
    # divided out, (n_i g + n_c C_F s) / (g + C_F s / k0) with g = g_m1 at the
    # model's level for the leakage, then chained with the shaper and the
    # integrator as they are at 1 nA: the peak for an impulse, relative to 1
    # nA's, is the share at that level
    set law [dict merge $par [dict create u_t $u_t]]
    set pi [expr {acos(-1)}]
    set kv [dict create]
    dict for {leak file} $csa_runs {
        set t [table csa $file]
        if {[meas::column $t frequency] ne $sh_freqs} {
            error "csa deck $file ran on other frequencies than the shaper's"
        }
        set level [model::ekv_level $law $leak]
        set g [model::ekv_conductance $law $level]
        set hs {}
        foreach f $sh_freqs hr [meas::column $t h_re] hi [meas::column $t h_im] zs $sh_h zi $int_h {
            set w [expr {2 * $pi * $f}]
            set pole [list $g [expr {$w * $c_f / [dict get $par csa_k0]}]]
            set zero [list [expr {$n_i * $g}] [expr {$w * $n_c * $c_f}]]
            set r [meas::cdiv [meas::cmul [list $hr $hi] $pole] $zero]
            lappend hs [meas::cmul [meas::cmul $r $zs] $zi]
        }
        lassign [model::impulse_peak $sh_freqs $hs $q_signal 0.5e-6 2.0e-6 4e-9] peak
        dict set kv $leak [list $level $peak]
    }
    set p1 [lindex [dict get $kv 1e-9] 1]
    set k 0
    foreach leak [lsort -real [dict keys $kv]] {
        lassign [dict get $kv $leak] level peak
        dict set par kv_v$k $level
        dict set par kv_k$k [expr {$peak / $p1}]
        meas::say [format "csa_share_%sn_pct" [string map {. p} [format %g [expr {$leak * 1e9}]]]] \
            [expr {100.0 * ($peak / $p1 - 1.0)}]
        incr k
    }

    # THE SHAPER'S AND THE INTEGRATOR'S GAIN AT THE LEAKAGE'S OPERATING POINT:
    # their responses at 0.1, 10 and 30 nA, chained after the charge
    # amplifier as it is at 1 nA: the impulse's peak relative to 1 nA's
    set t [table csa csa_ac.dat]
    set csa_h [lmap r [meas::column $t h_re] i [meas::column $t h_im] {list $r $i}]
    set k 0
    foreach leak {0.1e-9 1e-9 10e-9 30e-9} tag {_0p1n {} _10n _30n} {
        set ts [table shaper shaper_ac$tag.dat]
        set ti [table integ integ_ac$tag.dat]
        if {[meas::column $ts frequency] ne $sh_freqs || [meas::column $ti frequency] ne $sh_freqs} {
            error "shaper or integ deck at $leak A ran on other frequencies"
        }
        set hs {}
        foreach hc $csa_h zr [meas::column $ts z_re] zi [meas::column $ts z_im] \
                hr [meas::column $ti h_re] hi [meas::column $ti h_im] {
            lappend hs [meas::cmul [meas::cmul $hc [list $zr $zi]] [list $hr $hi]]
        }
        lassign [model::impulse_peak $sh_freqs $hs $q_signal 0.5e-6 2.0e-6 4e-9] peak
        dict set st $leak $peak
    }
    set p1 [dict get $st 1e-9]
    set k 0
    foreach leak {0.1e-9 1e-9 10e-9 30e-9} {
        dict set par st_i$k $leak
        dict set par st_k$k [expr {[dict get $st $leak] / $p1}]
        meas::say [format "stages_gain_%sn_pct" [string map {. p} [format %g [expr {$leak * 1e9}]]]] \
            [expr {100.0 * ([dict get $st $leak] / $p1 - 1.0)}]
        incr k
    }

    # OUT'S BASELINE: the level with no current into SHIN, from 1 nA, and the
    # chain's prediction at the other leakages against the channel's
    set chain [expr {[dict get $par sh_r] * [dict get $par int_a]}]
    set out0 [expr {[dict get $op1 out] - $chain * ($n_i * $i_det + $i_m2_off)}]
    dict set par out0 $out0
    set worst 0.0
    dict for {leak op} $ops {
        set predicted [expr {$out0 + $chain * ($n_i * $leak + $i_m2_off)}]
        set worst [expr {max($worst, abs($predicted - [dict get $op out]))}]
    }
    meas::say out0_mv [expr {$out0 * 1e3}]
    meas::say baseline_err_mv [expr {$worst * 1e3}]

    # NOISE: the channel's output noise referred to IN as a white current
    deck noise
    set t [table noise noise.dat]
    set freqs [meas::column $t frequency]
    set onoise [meas::column $t onoise_spectrum]
    set inoise [meas::column $t inoise_spectrum]
    set rms [meas::rms_from_density $freqs $onoise]
    # |v(out)/i(IN)|^2: the marker's 1 V is q/10 ns of current
    set g_mark [expr {$q_signal / 10e-9}]
    set h2 [lmap o $onoise i $inoise {expr {($o / $i / $g_mark) ** 2}}]
    set h2_int [meas::trapz $freqs $h2]
    set s_eq [expr {$rms * $rms / $h2_int}]
    # M1's conductance at the model's own operating point
    set law [dict merge $par [dict create u_t $u_t]]
    set g_m1 [model::ekv_conductance $law [model::ekv_level $law $i_det]]
    set s_m1 [expr {4.0 * $model::k_b * ($temp + 273.15) * [dict get $par m1_aeta] * $g_m1}]
    # the detector's shot noise, which the model adds from the leakage
    set s_det [expr {2.0 * $model::q_e * $i_det}]
    if {$s_eq <= $s_m1 + $s_det} {
        error "noise: the channel's noise at IN ([expr {sqrt($s_eq) * 1e15}] fA/rtHz) is under M1's and the detector's"
    }
    dict set par noise_sin [expr {$s_eq - $s_m1 - $s_det}]
    # the output noise at 0.1 and 10 nA, for the model's ENC runs (make model-noise)
    set noise_rms [dict create 1 $rms]
    foreach tag {0p1 10} {
        set t [table noise noise_${tag}n.dat]
        dict set noise_rms $tag [meas::rms_from_density [meas::column $t frequency] [meas::column $t onoise_spectrum]]
    }
    meas::say noise_out_uv [expr {$rms * 1e6}]
    meas::say noise_in_fa [expr {sqrt($s_eq) * 1e15}]
    meas::say noise_m1_fa [expr {sqrt($s_m1) * 1e15}]
    meas::say noise_rest_fa [expr {sqrt([dict get $par noise_sin]) * 1e15}]

    set par_path [file join $dir model.par]
    model::write_params $par_path $par

    # THE CHANNEL ON TRANSISTORS: benches/pulse.sp, 10 fC at 1 nA
    model::run_deck $dir channel [file join $model::root benches pulse.sp] \
        $::header $::netlist
    lassign [model::pulse_figures [file join $dir channel pulse.dat]] t_peak t_tpeak t_base

    # THE MODEL, in Icarus, on the same pulse
    set exe [file join $dir tb_pulse.vvp]
    model::compile tb_pulse $exe
    set table [file join $dir model_pulse.dat]
    model::simulate $exe +params=$par_path +idet=$i_det +q=$q_signal +table=$table
    lassign [model::pulse_figures $table] m_peak m_tpeak m_base

    meas::say trans_peak_mv [expr {$t_peak * 1e3}]
    meas::say trans_tpeak_us [expr {$t_tpeak * 1e6}]
    meas::say trans_baseline_mv [expr {$t_base * 1e3}]
    meas::say baseline_mv [expr {$m_base * 1e3}]
    meas::say tpeak_us [expr {$m_tpeak * 1e6}]
    meas::say peak_mv [expr {$m_peak * 1e3}]
    meas::say gain_mv_fc [expr {$m_peak * 1e3 / ($q_signal * 1e15)}]
    meas::say peak_err_pct [model::peak_err_pct $m_peak $t_peak]
    # the channel's .noise ENC at 0.1, 1 and 10 nA, on the gain of the 1 nA pulse
    set per_e [expr {$t_peak / ($q_signal / $model::q_e)}]
    dict for {tag value} $noise_rms {
        meas::say trans_enc_e_${tag}n [expr {$value / $per_e}]
    }

    # THE OTHER PEAKING TIMES: the channel's pulse deck and the model, 10 fC
    # at 1 nA with TSEL in the mode
    foreach {tsel tag} $::modes {
        model::run_deck $dir channel_$tag [file join $model::root benches pulse.sp] \
            $::header $::netlist [dict create tsel $tsel]
        lassign [model::pulse_figures [file join $dir channel_$tag pulse.dat]] t_peak t_tpeak t_base
        set table [file join $dir model_pulse_$tag.dat]
        model::simulate $exe +params=$par_path +idet=$i_det +q=$q_signal +tsel=$tsel +table=$table
        lassign [model::pulse_figures $table] m_peak m_tpeak m_base
        meas::say trans_peak_${tag}_mv [expr {$t_peak * 1e3}]
        meas::say trans_tpeak_${tag}_us [expr {$t_tpeak * 1e6}]
        meas::say trans_baseline_${tag}_mv [expr {$t_base * 1e3}]
        meas::say baseline_${tag}_mv [expr {$m_base * 1e3}]
        meas::say tpeak_${tag}_us [expr {$m_tpeak * 1e6}]
        meas::say peak_${tag}_mv [expr {$m_peak * 1e3}]
        meas::say gain_${tag}_mv_fc [expr {$m_peak * 1e3 / ($q_signal * 1e15)}]
        meas::say peak_err_${tag}_pct [model::peak_err_pct $m_peak $t_peak]
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
