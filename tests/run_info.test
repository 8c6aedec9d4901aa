package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts run_info.tcl]

# scratch folder, away from the current folder
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) run-info-test-[pid]]
} else {
    set scratch [file join /tmp run-info-test-[pid]]
}

# Run folders of signoff sim signoff/ldo.toml iq --corner tt, with the logs cut
# to their ends. A checkout loses the file times, so each copy is given the
# elapsed time that ngspice printed, rounded to seconds.
proc fresh_copy {} {
    global here scratch
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $here cases times] $scratch
    set start 1798146900
    foreach {run seconds} {tt 8 tt_temp_-40_vdd_1.5 9 tt_temp_-40_vdd_3.3 9 tt_temp_125_vdd_1.5 6 tt_temp_125_vdd_3.3 7} {
        set folder [file join $scratch times iq $run]
        file mtime [file join $folder run.log.cmd] $start
        file mtime [file join $folder run.log] [expr {$start + $seconds}]
    }
    return [file join $scratch times]
}

test bench-seconds-sum "bench_seconds sums the runs of each bench" -body {
    run::bench_seconds [fresh_copy]
} -result {iq 39}

test bench-seconds-no-log "a run that left no log is an error" -body {
    set spec [fresh_copy]
    file delete [file join $spec iq tt_temp_125_vdd_1.5 run.log]
    run::bench_seconds $spec
} -returnCodes error -match glob -result {*tt_temp_125_vdd_1.5/run.log is missing}

test bench-seconds-no-start "a run without its command file is an error" -body {
    set spec [fresh_copy]
    file delete [file join $spec iq tt run.log.cmd]
    run::bench_seconds $spec
} -returnCodes error -match glob -result {no run.log.cmd or command.log.cmd in */iq/tt}

test bench-seconds-backwards "a log older than its command file is an error" -body {
    set spec [fresh_copy]
    file mtime [file join $spec iq tt run.log] 1798146000
    run::bench_seconds $spec
} -returnCodes error -match glob -result {*/iq/tt/run.log is older than run.log.cmd}

test bench-seconds-empty "a folder without benches is an error" -body {
    run::bench_seconds [file join [fresh_copy] nosuch]
} -returnCodes error -match glob -result {no bench folders in *}

file delete -force $scratch
cleanupTests
