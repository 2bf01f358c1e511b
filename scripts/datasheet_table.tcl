set dir     [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/dogwood"}]
set mode    [expr {[llength $argv] > 1 ? [lindex $argv 1] : "table"}]
set corners {tt ss_cold ff_hot}

# bench figure parameter conditions unit corners
set rows {
    enc     enc_e            "ENC"                             "C_det 2 pF, I_DET 1 nA"               "e- rms" all
    pulse   gain_mv_fc       "Gain at OUT"                     "10 fC, I_DET 1 nA"                    "mV/fC"  all
    pulse   tpeak_us         "Peaking time"                    "10 fC, I_DET 1 nA"                    "us"     all
    pulse   baseline_mv      "OUT baseline"                    "I_DET 1 nA"                           "mV"     all
    leak    baseline_mv_0p1n "OUT baseline"                    "I_DET 0.1 nA"                         "mV"     all
    leak    baseline_mv_10n  "OUT baseline"                    "I_DET 10 nA"                          "mV"     all
    leak    gain_shift_pct   "Gain shift"                      "I_DET at 0.1, 1 and 10 nA, 10 fC"     "%"      all
    leak    gain_shift_30n_pct "Gain shift"                    "I_DET at 0.1, 1, 10 and 30 nA, 10 fC" "%"      all
    lin     inl_pct          "Integral nonlinearity"           "1 to 50 fC, I_DET 0.1, 1 and 10 nA"   "% FS"   all
    lin     csaout_max_v     "Highest CSAOUT"                  "50 fC, I_DET 10 nA"                   "V"      all
    lin     csa_headroom_mv  "CSAOUT headroom"                 "under the top of its swing, 1 to 50 fC, I_DET at 0.1, 1 and 10 nA" "mV" all
    ripple  ripple_e         "Supply ripple at OUT"            "10 mV, 1 MHz on AVDD, in electrons"   "e-"     all
    ripple  ripple_gain_err_pct "Gain error under ripple"      "10 fC, 10 mV, 1 MHz on AVDD"          "%"      all
    wake    swf_open_us      "Reset switch opens"              "after power-down release, 1 MHz CLK"  "us"     all
    wake    ready_us         "READY rises"                     "after power-down release, 1 MHz CLK"  "us"     all
    wake    gain_err_pct     "Gain error after wake-up"        "10 fC, 60 us after release"           "%"      all
    wake    baseline_err_mv  "Baseline error after wake-up"    "from 60 us after release"             "mV"     all
    wake    fg_hold_mv       "Fold gate line FG after wake-up" "15.5 us after release, against always on" "mV" all
    wake    fg_60_mv         "Fold gate line FG after wake-up" "60 us after release, against always on" "mV"  all
    wake    vbnf_60_mv       "Sink gate line VBNF after wake-up" "60 us after release, against always on" "mV" all
    startup settle_us        "Start-up"                        "supply ramps to OUT within 2 mV"      "us"     all
    startup_avdd_late flag_us  "AVDD's power-on flag rises"    "after a 10 us AVDD ramp's end, DVDD first" "us" all
    startup_avdd_late settle_us "Start-up, AVDD late"          "AVDD ramp's end to OUT within 2 mV"   "us"     all
    startup_ref_rest reference_err_pct "Reference at PD's release" "from rest, against its end value"  "%"      all
    startup_ref_rest settle_us "Start-up, reference from rest" "PD's release to OUT within 2 mV"      "us"     all
    iact    iavdd_ua         "AVDD current, active"            "I_DET 1 nA, reference output included" "uA"    tt
    iact    iavdd_hi_ua      "AVDD current, active"            "IREF 5 % high"                        "uA"     tt
    iact    iref_ua          "IREF from the bench's reference" "PMOS mirror, 1 uA into its diode"     "uA"     tt
    ipd     iavdd_na         "AVDD current, power-down"        "70 C, I_DET 1 nA"                     "nA"     all
    ipd     idvdd_na         "DVDD current, power-down"        "70 C, CLK running"                    "nA"     all
    ipd     iref_na          "IREF current, power-down"        "70 C, pin open"                       "nA"     all
    ipd     pin_margin_mv    "Highest pin under AVDD"          "IREF, IN, OUT in power-down, 70 C"    "mV"     all
    stab    pm_csa_deg       "Phase margin, charge amplifier"  "SWF open"                             "deg"    all
    stab    pm_csa_hold_deg  "Phase margin, charge amplifier"  "SWF closed"                           "deg"    all
    stab    pm_tia_deg       "Phase margin, shaper"            ""                                     "deg"    all
    stab    pm_int_deg       "Phase margin, integrator"        "2 pF load"                            "deg"    all
    model   peak_err_pct     "Model against transistors"       "peak for 10 fC, I_DET 1 nA"           "%"      all
    model   gain_mv_fc       "Model's gain at OUT"             "10 fC, I_DET 1 nA"                    "mV/fC"  all
    flow    setup_slack_slow_ns "Sequencer setup slack"        "slow Liberty corner, 10 ns, 5 % derate" "ns"   tt
    flow    hold_slack_slow_ns  "Sequencer hold slack"         "slow Liberty corner, 5 % derate"      "ns"     tt
    flow    setup_slack_fast_ns "Sequencer setup slack"        "fast Liberty corner, 10 ns, 5 % derate" "ns"   tt
    flow    hold_slack_fast_ns  "Sequencer hold slack"         "fast Liberty corner, 5 % derate"      "ns"     tt
}

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

# "name = number" lines of a run's logs
proc figures_of {folder} {
    set values [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file readable $path]} {
            continue
        }
        set f [open $path]
        foreach line [split [read $f] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        close $f
    }
    return $values
}

# one figure of a run folder; what names the run when it is missing
proc figure_in {folder figure what} {
    set got [figures_of $folder]
    if {![dict exists $got $figure]} {
        fail "no $figure in $what"
    }
    return [dict get $got $figure]
}

# the run folder of a bench at a corner, with or without an `at` suffix, never a sample
proc folder_of {bench corner} {
    global dir
    set found {}
    foreach folder [glob -nocomplain -type d [file join $dir spec $bench ${corner}*]] {
        if {[regexp "^${corner}(_temp_\[0-9\]+)?\$" [file tail $folder]]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] run folders for $bench at $corner under $dir/spec"
    }
    return [lindex $found 0]
}

# the run folder of a bench at a corner in the peaking-time mode tsel (signoff's
# `at`); the 1 us mode is the bench's own run
proc folder_at {bench corner tsel} {
    global dir
    if {$tsel == 1} {
        return [folder_of $bench $corner]
    }
    set found {}
    foreach folder [glob -nocomplain -type d [file join $dir spec $bench ${corner}_tsel_*]] {
        if {[regexp "^${corner}_tsel_(\[0-9.\]+)\$" [file tail $folder] -> value] && $value == $tsel} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] run folders for $bench at $corner, tsel $tsel under $dir/spec"
    }
    return [lindex $found 0]
}

proc show {value} {
    if {$value eq ""} {
        return ""
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# ENC SHARES: every enc_<group>_e of the enc bench, largest at tt first
if {$mode eq "shares"} {
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [figures_of [folder_of enc $corner]]
    }
    set groups {}
    dict for {name value} [dict get $by_corner tt] {
        if {[regexp {^enc_(\w+)_e$} $name -> group] && $group ne "other"} {
            lappend groups [list $group $value]
        }
    }
    if {![llength $groups]} {
        fail "no ENC shares in the enc run at tt"
    }
    puts "| share | [join $corners { | }] |"
    puts "|---|[string repeat ---| [llength $corners]]"
    foreach item [lsort -real -decreasing -index 1 $groups] {
        set group [lindex $item 0]
        set cells {}
        foreach corner $corners {
            if {![dict exists $by_corner $corner enc_${group}_e]} {
                fail "no enc_${group}_e at $corner"
            }
            lappend cells [show [dict get $by_corner $corner enc_${group}_e]]
        }
        puts "| $group | [join $cells { | }] |"
    }
    exit 0
} elseif {$mode eq "shot"} {
    # ENC from .noise and with M1 and M2 at full shot noise (meas::enc_full_shot)
    source [file join [file dirname [file normalize [info script]]] .. meas measure.tcl]
    set noise {}
    set full {}
    foreach corner $corners {
        set got [figures_of [folder_of enc $corner]]
        foreach name {enc_e enc_detector_e enc_m1_e enc_m2_e} {
            if {![dict exists $got $name]} {
                fail "no $name in the enc run at $corner"
            }
        }
        lappend noise [show [dict get $got enc_e]]
        lappend full [show [meas::enc_full_shot [dict get $got enc_e] [dict get $got enc_detector_e] \
            [dict get $got enc_m1_e] [dict get $got enc_m2_e]]]
    }
    puts "| ENC (e- rms) | [join $corners { | }] |"
    puts "|---|[string repeat ---| [llength $corners]]"
    puts "| from .noise | [join $noise { | }] |"
    puts "| M1 and M2 at full shot noise (estimate) | [join $full { | }] |"
    exit 0
} elseif {$mode eq "modes"} {
    # PEAKING-TIME MODES: each figure in each mode over the corners
    # bench figure parameter conditions unit (in the 1 us mode: bench figure)
    set mode_rows {
        pulse tpeak_us       "Peaking time"          "10 fC, I_DET 1 nA"                  "us"     {pulse tpeak_us}
        pulse gain_mv_fc     "Gain at OUT"           "10 fC, I_DET 1 nA"                  "mV/fC"  {pulse gain_mv_fc}
        pulse tpeak_ratio    "Peaking time ratio"    "against the 1 us mode, same corner" ""       {pulse tpeak_ratio}
        enc   enc_e          "ENC"                   "C_det 2 pF, I_DET 1 nA"             "e- rms" {enc enc_e}
        lin   inl_pct        "Integral nonlinearity" "1 to 50 fC, I_DET 0.1, 1 and 10 nA" "% FS"   {lin inl_pct}
        lin   gain_shift_pct "Gain shift"            "I_DET at 0.1, 1 and 10 nA, 10 fC"   "%"      {leak gain_shift_pct}
        stab  pm_tia_deg     "Phase margin, shaper"  ""                                   "deg"    {stab pm_tia_deg}
        stab  pm_int_deg     "Phase margin, integrator" "2 pF load"                       "deg"    {stab pm_int_deg}
    }
    puts "| parameter | conditions | mode | min | typ | max | unit |"
    puts "|---|---|---|---|---|---|---|"
    foreach {bench figure parameter conditions unit base} $mode_rows {
        foreach tsel {0.5 1 2} {
            set values {}
            set typ ""
            foreach corner $corners {
                if {$tsel == 1} {
                    lassign $base b f
                } else {
                    set b $bench
                    set f $figure
                }
                set value [figure_in [folder_at $b $corner $tsel] $f "the $b run at $corner, tsel $tsel"]
                lappend values $value
                if {$corner eq "tt"} {
                    set typ $value
                }
            }
            puts "| $parameter | $conditions | $tsel us | [show [tcl::mathfunc::min {*}$values]] | [show $typ] | [show [tcl::mathfunc::max {*}$values]] | $unit |"
        }
    }
    exit 0
} elseif {$mode ne "table"} {
    fail "unknown mode $mode"
}

puts "| parameter | conditions | min | typ | max | unit | bench |"
puts "|---|---|---|---|---|---|---|"
foreach {bench figure parameter conditions unit where} $rows {
    set list [expr {$where eq "all" ? $corners : $where}]
    set values {}
    set typ ""
    foreach corner $list {
        set value [figure_in [folder_of $bench $corner] $figure "the $bench run at $corner"]
        lappend values $value
        if {$corner eq "tt"} {
            set typ $value
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[llength $values] == 1} {
        set low ""
        set high ""
    }
    puts "| $parameter | $conditions | [show $low] | [show $typ] | [show $high] | $unit | $bench |"
}
