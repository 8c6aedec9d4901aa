package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# exit status and output of make in the project root
proc make {args} {
    global root
    set status [catch {exec make -s -C $root {*}$args 2>@1} output]
    return [list $status $output]
}

foreach {name arguments pattern} {
    sim-bench {sim BENCH=nosuch} {*unknown BENCH 'nosuch'*}
    sim-empty {sim} {*unknown BENCH ''*}
    sim-corner {sim BENCH=iq CORNER=nosuch} {*unknown CORNER 'nosuch'*}
    model-corner {model CORNER=nosuch} {*unknown CORNER 'nosuch'*}
    layout-cell {layout CELL=nosuch} {*unknown CELL 'nosuch'*}
    drc-cell {drc CELL=nosuch} {*unknown CELL 'nosuch'*}
    lvs-cell {lvs CELL=nosuch} {*unknown CELL 'nosuch'*}
    pex-cell {pex CELL=nosuch} {*unknown CELL 'nosuch'*}
    target {nosuch} {*No rule to make target*}
} {
    test refuse-$name "make $arguments stops with a message" -body {
        lassign [make {*}$arguments] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}

cleanupTests
