source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh scripts/model_noise.tcl PARAMS BENCHLOG OUTDIR \[COUNT\]"
    exit 2
}
lassign $argv params benchlog outdir count
if {$count eq ""} {
    set count 300
}

proc main {} {
    global params benchlog outdir count
    model::read_params $params
    set said [model::said $benchlog]
    foreach tag {0p1 1 10} {
        if {![dict exists $said trans_enc_e_${tag}n]} {
            error "$benchlog has no trans_enc_e_${tag}n (rerun the model bench)"
        }
    }
    file mkdir $outdir
    set exe [file join $outdir tb_noise.vvp]
    if {[catch {exec iverilog -g2012 -o $exe [file join $model::root model tb_noise.sv] \
                    [file join $model::root model dogwood_fe.sv] [file join $model::root rtl seq.sv] 2>@1} log]} {
        error "iverilog failed on tb_noise: $log"
    }

    # NOISELESS: each case's peaking time, peak and baseline
    set cases {{0.1 10} {1 10} {10 10} {1 1} {1 50}}
    set gain [dict create]
    foreach c $cases {
        lassign $c idet q
        set base_path [file join $outdir quiet_${idet}n_0f.dat]
        set peak_path [file join $outdir quiet_${idet}n_${q}f.dat]
        model::simulate $exe +params=$params +idet=${idet}e-9 +q=0 +count=2 +tpk_ns=1000 +table=$base_path
        model::simulate $exe +params=$params +idet=${idet}e-9 +q=${q}e-15 +count=2 +tpk_ns=1000 +table=$peak_path
        set pk [model::noise_table $peak_path 2]
        set tpk [lindex [dict get $pk t_max] 0]
        set peak [lindex [dict get $pk out_max] 0]
        # the baseline at the same time
        set tpk_ns [format %.1f [expr {$tpk * 1e9}]]
        model::simulate $exe +params=$params +idet=${idet}e-9 +q=0 +count=2 +tpk_ns=$tpk_ns +table=$base_path
        set base [lindex [dict get [model::noise_table $base_path 2] out_tpk] 0]
        dict set gain $c [list [model::volts_per_electron $peak $base [expr {$q * 1e-15}]] $tpk_ns $peak $base]
    }

    # NOISY: COUNT pulses a run, a fixed seed each, two runs at once
    set runs {}
    set seed 0
    foreach {idet q} {1 0 0.1 0 10 0 1 1 1 10 1 50} {
        incr seed
        set ref [expr {$q == 0 ? [list $idet 10] : [list $idet $q]}]
        set tpk_ns [lindex [dict get $gain $ref] 1]
        set path [file join $outdir noise_${idet}n_${q}f.dat]
        lappend runs [list $idet $q $seed $ref $path \
            [list vvp -n $exe +params=$params +idet=${idet}e-9 +q=${q}e-15 +count=$count \
                 +tpk_ns=$tpk_ns +noise +seed=$seed +table=$path]]
    }
    set pending $runs
    set open {}
    set failures {}
    while {[llength $pending] || [llength $open]} {
        while {[llength $open] < 2 && [llength $pending]} {
            set run [lindex $pending 0]
            set pending [lrange $pending 1 end]
            lappend open [list [open "|[lindex $run 5] 2>@1" r] $run]
        }
        lassign [lindex $open 0] ch run
        set open [lrange $open 1 end]
        set log [read $ch]
        if {[catch {close $ch} message] || [regexp -line {^(FATAL|ERROR|.*\$fatal).*$} $log]} {
            lappend failures "[lindex $run 0] nA, [lindex $run 1] fC: $message $log"
        }
    }
    if {[llength $failures]} {
        error "runs failed:\n[join $failures \n]"
    }

    set lines {}
    lappend lines "| I_DET (nA) | charge (fC) | pulses | seed | peaking time (ns) | gain (uV/e-) | OUT rms at the peaking time (uV) | ENC model (e-) | ENC of the noisy peak (e-) | .noise ENC, transistors (e-) | model / .noise |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    set enc [dict create]
    foreach run $runs {
        lassign $run idet q seed ref path
        set t [model::noise_table $path $count]
        lassign [dict get $gain $ref] per_e tpk_ns
        set e_tpk [model::enc_of_samples [dict get $t out_tpk] $per_e]
        # the noisy peak's spread, where there is a pulse to peak
        set e_max [expr {$q == 0 ? "-" : [format %.1f [model::enc_of_samples [dict get $t out_max] $per_e]]}]
        dict set enc $idet $q $e_tpk
        set rms_uv [expr {$e_tpk * $per_e * 1e6}]
        set tag [string map {. p} $idet]
        if {$q == 0} {
            set trans [dict get $said trans_enc_e_${tag}n]
            set ratio [format %.3f [expr {$e_tpk / $trans}]]
            set trans [format %.1f $trans]
        } else {
            set trans "-"; set ratio "-"
        }
        lappend lines [format "| %g | %g | %d | %d | %s | %.4f | %.2f | %.1f | %s | %s | %s |" $idet $q $count $seed \
            $tpk_ns [expr {$per_e * 1e6}] $rms_uv $e_tpk $e_max $trans $ratio]
    }
    lappend lines ""
    # growth with charge, the reset's non-stationary noise (De Geronimo and
    # O'Connor, "A CMOS detector leakage current self-adaptable continuous
    # reset system", section 2.4.2)
    set growth [expr {[dict get $enc 1 50] / [dict get $enc 1 1]}]
    lappend lines [format "ENC under 50 fC over ENC under 1 fC at 1 nA: %.3f; the standard error of each ENC from %d samples is about %.1f %%." \
        $growth $count [expr {100.0 / sqrt(2.0 * ($count - 1))}]]
    set f [open [file join $outdir summary.md] w]
    puts $f [join $lines \n]
    close $f
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "model_noise: $message"
    exit 1
}
