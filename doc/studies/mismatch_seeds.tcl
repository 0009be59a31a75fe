# Monte Carlo sigma of a mismatch bench over many seeds

namespace eval mismatch_seeds {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the benches this study runs: the cells each needs and the figures it prints
    variable benches {
        cascode_mirror_mc {cells {trevet_mirror_n_col trevet_mirror_p_col} figures {ratio_pct ratio_p_pct}}
        pair_mc           {cells {trevet_pair_col} figures {offset_mv}}
    }
    variable block 30
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable error_line {(?i)^\s*(?:error|fatal)\M|^warning from checkvalid|simulation\(s\) aborted|timestep too small|interrupted due to error}
}

proc mismatch_seeds::use_bench {name} {
    variable root
    variable benches
    variable bench
    variable cells
    variable figures
    if {![dict exists $benches $name]} {
        error "unknown bench '$name' (known: [join [dict keys $benches] {, }])"
    }
    set bench [file join $root bench $name.sp]
    set cells [dict get $benches $name cells]
    set figures [dict get $benches $name figures]
}
mismatch_seeds::use_bench cascode_mirror_mc

# statistics

proc mismatch_seeds::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list [expr {sqrt($squares / ($count - 1))}] $mean]
}

# Only whole blocks get a sigma; the seeds after the last whole block count in the overall figures alone.
proc mismatch_seeds::statistics {values {block 30}} {
    lassign [spread $values] sigma mean
    set blocks {}
    for {set start 0} {$start + $block <= [llength $values]} {incr start $block} {
        lappend blocks [lindex [spread [lrange $values $start [expr {$start + $block - 1}]]] 0]
    }
    return [dict create count [llength $values] sigma $sigma mean $mean blocks $blocks]
}

# ngspice log

proc mismatch_seeds::read_log {text} {
    variable figures
    variable number
    variable error_line
    foreach line [split $text \n] {
        if {[regexp -- $error_line $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set found {}
    foreach figure $figures {
        set values {}
        foreach line [split $text \n] {
            if {[regexp -- "^\\s*$figure\\s*=(.*)\$" $line -> value]} {
                lappend values [string trim $value]
            }
        }
        if {[llength $values] != 1} {
            error "expected $figure once, found it [llength $values] times"
        }
        set value [lindex $values 0]
        if {![regexp -- $number $value]} {
            error "$figure reads '$value', not a number"
        }
        dict set found $figure $value
    }
    return $found
}

# seed deck

proc mismatch_seeds::make_deck {bench_text netlists library seed} {
    set lines [split [string trimright $bench_text \n] \n]
    set deck [list [lindex $lines 0]]
    set libraries 0
    set includes 0
    foreach line [lrange $lines 1 end] {
        switch -- [string tolower [lindex [regexp -inline {\S+} $line] 0]] {
            .lib {
                incr libraries
                lappend deck ".lib \"$library\" tt_mm" ".option seed=$seed"
            }
            .include {
                if {[incr includes] == 1} {
                    foreach netlist $netlists {
                        lappend deck ".include \"$netlist\""
                    }
                }
            }
            default {
                lappend deck $line
            }
        }
    }
    if {$libraries != 1 || $includes == 0} {
        error "the bench should load one model library and its cells, found $libraries .lib and $includes .include lines"
    }
    return "[join $deck \n]\n"
}

proc mismatch_seeds::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc mismatch_seeds::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc mismatch_seeds::check_netlists {netlists} {
    variable cells
    set text ""
    foreach netlist $netlists {
        if {![file isfile $netlist] || ![file readable $netlist]} {
            error "no netlist at $netlist"
        }
        append text [read_file $netlist] \n
    }
    foreach cell $cells {
        if {![regexp -nocase -line -- "^\\s*\\.subckt\\s+$cell\\M" $text]} {
            error "no subcircuit $cell in [join $netlists {, }]"
        }
    }
}

# worker pool

proc mismatch_seeds::start {worker} {
    variable state
    if {[dict get $state failures] ne {} || [dict get $state queue] eq {}} {
        return
    }
    set seed [lindex [dict get $state queue] 0]
    dict set state queue [lrange [dict get $state queue] 1 end]
    set folder [file join [dict get $state out] worker_$worker]
    write_file [file join $folder seed_$seed.sp] \
        [make_deck [dict get $state bench] [dict get $state netlists] [dict get $state library] $seed]
    file delete [file join $folder seed_$seed.log]

    # ngspice takes .spiceinit from its working folder, so each run starts in its worker's folder.
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b seed_$seed.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set state running $channel [list $worker $seed ""]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc mismatch_seeds::collect {channel} {
    variable state
    lassign [dict get $state running $channel] worker seed text
    append text [read $channel]
    if {![eof $channel]} {
        dict set state running $channel [list $worker $seed $text]
        return
    }
    fconfigure $channel -blocking 1
    dict unset state running $channel
    set log [file join [dict get $state out] worker_$worker seed_$seed.log]
    write_file $log $text

    if {[catch {close $channel} message]} {
        if {[catch {read_log $text} reason]} {
            append message ", " $reason
        }
        dict lappend state failures "seed $seed: ngspice failed ($message), see $log"
    } elseif {[catch {read_log $text} found]} {
        dict lappend state failures "seed $seed: $found, see $log"
    } else {
        dict set state results $seed $found
    }

    launch $worker
}

proc mismatch_seeds::launch {worker} {
    variable state
    if {[catch {start $worker} message]} {
        dict lappend state failures "could not start a run: $message"
    }
    if {[dict get $state running] eq {}} {
        set [namespace current]::finished 1
    }
}

proc mismatch_seeds::run {first last netlists workers out} {
    variable bench
    variable spiceinit
    variable state
    variable finished
    global env

    # inputs, checked before any run
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on PATH"
    }
    if {![file isfile $bench]} {
        error "no bench deck at $bench"
    }
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    set library [file normalize [file join $pdk sky130A libs.tech combined sky130.lib.spice]]
    if {![file isfile $library]} {
        error "no sky130 model library at $library"
    }
    set netlists [lmap netlist $netlists {file normalize $netlist}]
    check_netlists $netlists
    set bench_text [read_file $bench]
    make_deck $bench_text $netlists $library $first

    # run folders and seed queue
    set env(OMP_NUM_THREADS) 1
    set workers [expr {min($workers, $last - $first + 1)}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        file mkdir [file join $out worker_$worker]
        write_file [file join $out worker_$worker .spiceinit] $spiceinit
    }
    set queue {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend queue $seed
    }
    set state [dict create out $out bench $bench_text netlists $netlists library $library \
        queue $queue running {} results {} failures {}]

    set finished 0
    for {set worker 1} {$worker <= $workers} {incr worker} {
        launch $worker
    }
    if {!$finished} {
        vwait [namespace current]::finished
    }

    if {[dict get $state failures] ne {}} {
        error [join [dict get $state failures] \n]
    }
    return [dict get $state results]
}

# report

proc mismatch_seeds::report {results} {
    variable figures
    variable block
    set seeds [lsort -integer [dict keys $results]]
    set lines {}
    foreach figure $figures {
        set values [lmap seed $seeds {dict get $results $seed $figure}]
        set summary [statistics $values $block]
        lappend lines [format "%s sigma %.4f mean %.4f over %d seeds" $figure \
            [dict get $summary sigma] [dict get $summary mean] [dict get $summary count]]
        if {[dict get $summary blocks] ne {}} {
            lappend lines "$figure blocks [lmap sigma [dict get $summary blocks] {format %.4f $sigma}]"
        }
    }
    return [join $lines \n]
}

proc mismatch_seeds::write_samples {path results} {
    variable figures
    set lines [list [join [list seed {*}$figures] ,]]
    foreach seed [lsort -integer [dict keys $results]] {
        lappend lines [join [list $seed {*}[lmap figure $figures {dict get $results $seed $figure}]] ,]
    }
    write_file $path "[join $lines \n]\n"
}

proc mismatch_seeds::main {arguments} {
    variable root
    set usage "usage: tclsh doc/studies/mismatch_seeds.tcl \[-bench NAME\] \[-workers N\] \[-out DIR\] FIRST LAST NETLIST..."
    set workers 4
    set out [file join $root build studies mismatch_seeds]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -bench {use_bench $value}
            -workers {set workers $value}
            -out {set out [file normalize $value]}
            default {error "unknown option $option\n$usage"}
        }
    }
    if {[llength $arguments] < 3} {
        error $usage
    }
    set netlists [lassign $arguments first last]
    foreach {name value} [list FIRST $first LAST $last -workers $workers] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name should be a whole number of at least 1, not '$value'"
        }
    }
    if {$last <= $first} {
        error "LAST should be above FIRST, a sigma needs at least two seeds"
    }

    set results [run $first $last $netlists $workers $out]
    write_samples [file join $out samples.csv] $results
    puts [report $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch_seeds::main $argv} message]} {
        puts stderr "mismatch_seeds: $message"
        exit 1
    }
}
