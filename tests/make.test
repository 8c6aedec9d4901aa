package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# Every test passes -n, except the one of make alone, which only prints, so that
# none starts a simulation. Lines holding $(MAKE) still run under -n, and their
# sub-makes only print.

# exit status and output of make in the project root
proc make {args} {
    global root
    set status 0
    if {[catch {exec make -s -C $root {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set status [lindex $code 2]
        set output [string trimright [string map {"child process exited abnormally" ""} $output]]
    }
    return [list $status $output]
}

# commands that make -n prints, in order, for the given leading words
proc commands {output pattern} {
    return [lmap line [regexp -all -inline -line "^$pattern.*$" $output] {string trimright $line}]
}

# refusals
foreach {name arguments pattern} {
    sim-bench {sim BENCH=nosuch} {*unknown BENCH 'nosuch'*}
    sim-empty {sim} {*make sim needs BENCH*}
    sim-corner {sim BENCH=iq CORNER=nosuch} {*unknown CORNER 'nosuch'*}
    sim-two-corners {sim BENCH=iq {CORNER=tt ss}} {*unknown CORNER 'tt ss'*}
    sim-two-benches {sim {BENCH=iq vout}} {*unknown BENCH 'iq vout'*}
    sim-corner-pattern {sim BENCH=iq CORNER=%} {*unknown CORNER '%'*}
    sim-corner-part {sim BENCH=iq CORNER=t} {*unknown CORNER 't'*}
    sim-lower-corner {sim BENCH=iq corner=ss} {*write CORNER, not corner*}
    sim-lower-bench {sim BENCH=iq bench=vout} {*write BENCH, not bench*}
    sim-lower-samples {sim BENCH=iq samples=3} {*write SAMPLES, not samples*}
    layout-lower-cell {layout cell=ldo_core} {*write CELL, not cell*}
    sim-samples-word {sim BENCH=iq SAMPLES=ten} {*SAMPLES 'ten' is not a whole number*}
    sim-samples-negative {sim BENCH=iq SAMPLES=-1} {*SAMPLES '-1' is not a whole number*}
    sim-samples-fraction {sim BENCH=iq SAMPLES=2.5} {*SAMPLES '2.5' is not a whole number*}
    sim-jobs {sim BENCH=iq JOBS=all} {*JOBS 'all' is not a whole number*}
    model-corner {model CORNER=nosuch} {*unknown CORNER 'nosuch'*}
    layout-cell {layout CELL=nosuch} {*unknown CELL 'nosuch'*}
    drc-cell {drc CELL=nosuch} {*unknown CELL 'nosuch'*}
    lvs-cell {lvs CELL=nosuch} {*unknown CELL 'nosuch'*}
    pex-cell {pex CELL=nosuch} {*unknown CELL 'nosuch'*}
    target {nosuch} {*No rule to make target*}
} {
    test refuse-$name "make $arguments stops with a message before any work" -body {
        lassign [make -n {*}$arguments] status output
        list $status [string match $pattern $output] [llength [split [string trim $output] \n]]
    } -result {2 1 1}
}

# help
test help "make alone lists every target with its time" -body {
    lassign [make] status output
    set missing {}
    set phony [regexp -inline -line {^\.PHONY:.*$} [exec cat [file join $root Makefile]]]
    foreach target [lrange [lindex $phony 0] 1 end] {
        if {$target in {help core_signoff}} {
            continue
        }
        if {![regexp -line "^  make (\[a-z_ ]+ )?$target\\M.*(seconds|minute)" $output]} {
            lappend missing $target
        }
    }
    list $status [llength [commands $output "signoff "]] $missing
} -result {0 0 {}}

# sim
test sim-layout-first "sim builds the layout before it simulates" -body {
    lassign [make -n -B sim BENCH=loadstep CORNER=ss] status output
    set lines [split $output \n]
    set magic [lsearch -glob $lines "magic *"]
    set sim [lsearch -glob $lines "signoff sim *"]
    list $status [expr {$magic >= 0 && $magic < $sim}]
} -result {0 1}

test sim-no-samples "one bench at one corner runs no mismatch samples" -body {
    lassign [make -n sim BENCH=loadstep CORNER=ss] status output
    list $status [commands $output "signoff "]
} -result {0 {{signoff sim signoff/ldo.toml loadstep --corner ss --samples 0 --out build/sim/loadstep_ss}}}

test sim-samples "SAMPLES=N brings N mismatch samples" -body {
    lassign [make -n sim BENCH=loadstep CORNER=ss SAMPLES=10 JOBS=2] status output
    list $status [commands $output "signoff "]
} -result {0 {{signoff sim signoff/ldo.toml loadstep --corner ss --samples 10 --out build/sim/loadstep_ss -j 2}}}

# drawn core
foreach goals {{drc} {lvs} {pex} {drc lvs} {drc lvs pex} {pex lvs drc}} {
    test core-once-[join $goals -] "make $goals runs the core configuration once, whole" -body {
        lassign [make -n {*}$goals] status output
        list $status [commands $output "signoff "]
    } -result {0 {{signoff run signoff/ldo_core.toml} {signoff extract signoff/ldo_core.toml ldo_core --out build/extracted/log}}}
}

# long runs said before they start
test plots-notice "plots says that it runs make signoff first" -body {
    lassign [make -n plots SIGNOFF_OUT=build/nosuch] status output
    set lines [split $output \n]
    set notice [lsearch -regexp $lines {^no whole run in build/nosuch; running make signoff first, about 40 minutes}]
    set run [lsearch -glob $lines "*signoff run *"]
    list $status [expr {$notice >= 0 && $notice < $run}]
} -result {0 1}

test datasheet-notice "datasheet says that it runs make signoff and make records" -body {
    lassign [make -n datasheet SIGNOFF_OUT=build/nosuch RECORDS=build/nosuch] status output
    set lines [split $output \n]
    set records [lsearch -regexp $lines {^no records in build/nosuch; running make records after the plots, about 6 minutes}]
    set signoff [lsearch -regexp $lines {^no whole run in build/nosuch; running make signoff first}]
    set run [lsearch -glob $lines "*signoff run *"]
    list $status [expr {$records >= 0 && $records < $run}] [expr {$signoff >= 0 && $signoff < $run}]
} -result {0 1 1}

# README and CI
proc running_it {} {
    global root
    set text [exec cat [file join $root README.md]]
    if {![regexp {## Running it\n(.*?)\n## } $text -> section]} {
        error "README.md has no Running it section"
    }
    return $section
}

test readme-first "README's first two commands are the main job and the tests" -body {
    regexp {```\n([^\n]*)\n([^\n]*)\n} [running_it] -> first second
    list [string match "make sim BENCH=loadstep CORNER=ss *minute*" $first] [string match "make check *minutes*" $second]
} -result {1 1}

test readme-test-command "README names make check as the test command" -body {
    string match {*`make check` is the test command*} [running_it]
} -result 1

test ci-check ".ci/run calls make check" -body {
    regexp -line {^make check$} [exec cat [file join $root .ci run]]
} -result 1

cleanupTests
