set root [pwd]
set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib  $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set vin  $root/build/seq/seq_syn.v
set kit  $lib/spice/sky130_fd_sc_hd.spice
set lty  $lib/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out  $root/build/seq/seq.sp
if {$argc == 2} {
    lassign $argv vin out
} elseif {$argc != 0} {
    puts stderr "usage: tclsh scripts/seq_spice.tcl \[VERILOG SPICE\]"
    exit 2
}

# subcircuit ports, in this order
set ports  {CLK RST_N PD AVDD_OK CFRST READY DVDD DVSS}
set supply {VPWR DVDD VPB DVDD VGND DVSS VNB DVSS}

proc die {msg} {
    puts stderr "seq_spice: error: $msg"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} fh]} { die "cannot read $path" }
    set text [read $fh]
    close $fh
    return $text
}

# net name for SPICE: \count[3]  ->  count_3_
proc spname {v} {
    set v [string trim $v]
    if {[string index $v 0] eq "\\"} { set v [string range $v 1 end] }
    if {[regexp {^[0-9]+'[bhdo]} $v]} { die "constant $v in a connection (no tie cell)" }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$\[\]\.]*$} $v]} { die "unmappable net name '$v'" }
    return [string map {[ _ ] _ . _ $ _} $v]
}

# KIT NETLIST: SUBCIRCUIT PINS AND BODIES
set kitsub [dict create]
set kitbody [dict create]
set cur ""
foreach line [split [string map {"\n+" " "} [slurp $kit]] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set cur $name
        dict set kitsub $name [regexp -all -inline {\S+} $pins]
        dict set kitbody $name [list]
    }
    if {$cur ne ""} {
        dict lappend kitbody $cur $line
        if {[regexp -nocase {^\.ends} $line]} { set cur "" }
    }
}
if {[dict size $kitsub] < 100} { die "kit netlist $kit looks empty" }

# LIBERTY PIN DIRECTIONS
# They tell an open output from a missing input.
set dir [dict create]
set cell ""
set pin ""
foreach line [split [slurp $lty] "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} { set pin "" }
    if {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {}
    if {$cell ne "" && $pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> d]} {
        dict set dir $cell $pin $d
    }
}

# GATE-LEVEL VERILOG
set v [slurp $vin]
regsub -all {/\*.*?\*/} $v "" v
regsub -all {//[^\n]*} $v "" v
if {![regexp {module\s+seq\s*\(([^)]*)\)\s*;(.*?)\mendmodule} $v -> vports body]} {
    die "no module seq in $vin"
}
set vports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $vports]
if {[llength $vports] != [llength $ports] - 2} { die "module seq has ports {$vports}, expected [expr {[llength $ports] - 2}]" }

# alias map for assign statements
set alias [dict create]
proc resolve {n} {
    global alias
    while {[dict exists $alias $n]} { set n [dict get $alias $n] }
    return $n
}

set insts [list]
foreach stmt [split $body ";"] {
    set stmt [string trim [regsub -all {\s+} $stmt " "]]
    if {$stmt eq ""} continue
    if {[regexp {^(input|output|inout|wire)\M} $stmt]} {
        if {[regexp {^\S+ \[} $stmt]} { die "bus declaration left (run splitnets): $stmt" }
        continue
    }
    if {[regexp {^assign (.+?) = (.+)$} $stmt -> lhs rhs]} {
        set l [spname $lhs]
        set r [spname $rhs]
        if {[resolve $l] ne [resolve $r]} { dict set alias [resolve $l] [resolve $r] }
        continue
    }
    if {[regexp {^(\S+) (\\\S+ |\S+) ?\((.*)\)$} $stmt -> cname iname conns]} {
        set pinmap [dict create]
        foreach c [regexp -all -inline {\.[A-Za-z0-9_]+\s*\([^()]*\)} $conns] {
            regexp {^\.([A-Za-z0-9_]+)\s*\((.*)\)$} $c -> p n
            set n [string trim $n]
            if {$n eq ""} continue
            dict set pinmap $p [spname $n]
        }
        lappend insts [list $cname [spname $iname] $pinmap]
        continue
    }
    die "cannot parse statement: $stmt"
}

# the module ports must survive aliasing as themselves
set portnet [dict create]
foreach p $vports {
    set P [string toupper $p]
    if {[lsearch -exact $ports $P] < 0} { die "RTL port $p is not a subcircuit port" }
    dict set portnet [spname $p] $P
}
foreach {a b} $alias {
    if {[dict exists $portnet $a] && [dict exists $portnet [resolve $b]]} {
        die "ports $a and [resolve $b] are shorted by an assign"
    }
}
proc netof {n} {
    global portnet alias
    set r [resolve $n]
    # a port aliased to an internal net takes the port's name
    foreach {p P} $portnet { if {[resolve $p] eq $r} { return $P } }
    return $r
}

# INSTANCES
set lines [list]
set used [dict create]
set nopen 0
foreach i $insts {
    lassign $i cname iname pinmap
    if {![string match sky130_fd_sc_hd__* $cname]} { die "instance $iname of $cname is not a kit cell" }
    if {![dict exists $kitsub $cname]} { die "cell $cname has no subcircuit in $kit" }
    dict set used $cname 1
    set kpins [dict get $kitsub $cname]
    dict for {p n} $pinmap {
        if {[lsearch -exact $kpins $p] < 0} { die "pin $p of $cname ($iname) is not in the kit subcircuit" }
    }
    set nodes [list]
    foreach p $kpins {
        if {[dict exists $supply $p]} {
            if {[dict exists $pinmap $p]} { die "power pin $p of $iname is connected in the netlist" }
            lappend nodes [dict get $supply $p]
        } elseif {[dict exists $pinmap $p]} {
            lappend nodes [netof [dict get $pinmap $p]]
        } else {
            if {![dict exists $dir $cname $p]} { die "pin $p of $cname unknown to the Liberty file" }
            if {[dict get $dir $cname $p] ne "output"} { die "input $p of $iname ($cname) is unconnected" }
            lappend nodes "${iname}_${p}_open"
            incr nopen
        }
    }
    lappend lines "X$iname [join $nodes] $cname"
}
if {[llength $insts] == 0} { die "no cells in $vin" }

# every port reached by some instance
set all [join $lines " "]
foreach P [lrange $ports 0 4] {
    if {[lsearch -exact [split $all] $P] < 0} { die "port $P is not connected to any cell" }
}

# kit subcircuits used, with the ones they instantiate
set need [dict keys $used]
for {set k 0} {$k < [llength $need]} {incr k} {
    foreach l [dict get $kitbody [lindex $need $k]] {
        if {[regexp -nocase {^x} $l]} {
            set m [lindex [regexp -all -inline {\S+} $l] end]
            if {[dict exists $kitsub $m] && [lsearch -exact $need $m] < 0} { lappend need $m }
        }
    }
}

file mkdir [file dirname $out]
set fh [open $out w]
puts $fh "* seq: sky130_fd_sc_hd cells from [file tail $vin] (generated by scripts/seq_spice.tcl, do not edit)"
puts $fh "* kit cells use w/l in um (w=420000u means 0.42); read with the kit's models\n"
puts $fh ".subckt seq [join $ports]"
foreach l $lines { puts $fh $l }
puts $fh ".ends seq\n"
puts $fh "* kit subcircuits, copied from $kit"
foreach c [lsort $need] {
    puts $fh [join [dict get $kitbody $c] "\n"]
    puts $fh ""
}
close $fh
puts "seq_spice: [llength $insts] cells, [llength $need] kit subcircuits, $nopen open outputs -> $out"
