namespace eval flowrpt {}

proc flowrpt::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# A variable as `make print-NAME` prints it: "NAME: value".
proc flowrpt::make_var {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[string first "$name: " $line] == 0} {
            lappend found [string trim [string range $line [string length "$name: "] end]]
        }
    }
    if {[llength $found] != 1 || [lindex $found 0] eq ""} {
        error "make prints no single value for $name"
    }
    return [lindex $found 0]
}

# The detailed router's violations: the entries of its final DRC report
# ("violation type: ..."), which must equal the last "Number of violations = N."
# of the routing log (the report is empty when there are none).
proc flowrpt::route_violations {drc_report route_log} {
    set report [slurp $drc_report]
    set log [slurp $route_log]
    set in_report [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        error "no \"Number of violations\" line in $route_log"
    }
    set in_log [lindex $counts end]
    if {$in_log != $in_report} {
        error "$drc_report lists $in_report violations, $route_log ends with $in_log"
    }
    return $in_log
}

# Antenna violations: the nets of the last check_antennas in the routing log
# ("Found N net violations."), followed by its pin count, and its report file.
proc flowrpt::antenna_violations {antenna_report route_log} {
    slurp $antenna_report
    set log [slurp $route_log]
    set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations\.\s*$} $log]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations\.\s*$} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "no check_antennas summary in $route_log"
    }
    set n [lindex $nets end]
    set p [lindex $pins end]
    if {($n == 0) != ($p == 0)} {
        error "check_antennas in $route_log: $n nets but $p pins in violation"
    }
    return $n
}

# "name = number" lines: a dict of the names asked for, each printed once as a
# number.
proc flowrpt::figures {text names} {
    set got [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $got $name]} { error "$name is printed twice" }
        if {![string is double -strict $value]} { error "$name is not a number: $value" }
        dict set got $name $value
    }
    foreach name $names {
        if {![dict exists $got $name]} { error "no figure $name" }
    }
    return $got
}
