# Fails on any line of a Magic build log that the build did not print itself.
# Magic reports a bad layer or an unparsed coordinate on its console and goes
# on, so the log is the only place where such an error shows.
# usage: tclsh check_log.tcl LOG

proc check_log {path} {
    if {![file readable $path]} {
        return "no build log at $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set start [lsearch -regexp $lines {^Loading ".*build\.tcl" from command line\.$}]
    if {$start < 0} {
        return "$path: Magic never loaded the build script"
    }
    set done 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\s*$} $line]} continue
        if {[regexp {^   Generating output for cell [A-Za-z0-9_]+$} $line]} continue
        if {[regexp {^trevet build: [A-Za-z0-9_]+ written$} $line]} continue
        if {[regexp {^trevet build: [0-9]+ cells done$} $line]} {
            set done 1
            continue
        }
        return "$path: unexpected line from Magic: $line"
    }
    if {!$done} {
        return "$path: the build did not finish"
    }
    return ""
}

set problem [check_log [lindex $argv 0]]
if {$problem ne ""} {
    puts stderr "trevet build: $problem"
    exit 1
}
