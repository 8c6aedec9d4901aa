package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# scratch folder, away from the current folder
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) kit-rules-test-[pid]]
} else {
    set scratch [file join /tmp kit-rules-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch

# a check that cannot run fails, so no test is skipped without PYTHON_EXE
proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it names the Python with the klayout module"
    }
    return $env(PYTHON_EXE)
}

# layouts made at test time
set layouts [file join $scratch layouts]
file mkdir $layouts
set made [catch {
    exec [python] [file join $here cases make_layouts.py] $layouts 2>@1
} problem]

proc layout {name} {
    global layouts made problem
    if {$made} {
        error "layouts were not made: $problem"
    }
    return [file join $layouts $name]
}

# exit status, stdout and stderr of the script
proc kit_rules {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {
        exec [python] [file join $root scripts kit_rules.py] {*}$args 2> $errors
    } output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        set output [string map {"child process exited abnormally" ""} $output]
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $message]
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# status and the named figures of one layout
proc check {name args} {
    lassign [kit_rules [layout $name]] status output message
    set result [figures $output]
    set picked [list $status]
    foreach figure $args {
        lappend picked [dict get $result $figure]
    }
    return $picked
}

# LU.b

test lub-1 {N+ 30 um from the only tie is found} -body {
    check lu_far.gds lu_b_violations lu_b_worst_um wide_space_violations
} -result {1 1 32.000 0}

test lub-2 {tie 5 um away passes} -body {
    check lu_near.gds lu_b_violations lu_b_worst_um wide_space_violations
} -result {0 0 7.000 0}

test lub-3 {tie inside NWell is no substrate tie} -body {
    check lu_nwell_tie.gds lu_b_violations lu_b_worst_um
} -result {1 1 inf}

test lub-4 {far end of a long N+ area counts} -body {
    check lu_long.gds lu_b_violations lu_b_worst_um
} -result {1 1 35.000}

test lub-5 {violation is listed with its place} -body {
    lassign [kit_rules [layout lu_far.gds]] status output message
    set message
} -result {LU.b: N+ Activ at (1.000, 1.000) um reaches farther than 20 um from every substrate tie}

# wide-metal space

test wide-1 {0.2 um beside a 0.5 um line over 2 um is found} -body {
    check m1_close.gds wide_space_violations wide_space_m1_e wide_space_m1_f lu_b_violations
} -result {1 1 1 0 0}

test wide-2 {0.25 um beside a 0.5 um line passes} -body {
    check m1_spaced.gds wide_space_violations wide_space_m1_e
} -result {0 0 0}

test wide-3 {a line exactly 0.3 um wide is not wide} -body {
    check m1_bar.gds wide_space_violations wide_space_m1_e
} -result {0 0 0}

test wide-4 {3 um beside a 6 um TopMetal2 line over 60 um is found} -body {
    check tm2_close.gds wide_space_violations wide_space_tm2_br
} -result {1 1 1}

test wide-5 {TopMetal2 over IND is left out} -body {
    check tm2_ind.gds wide_space_violations wide_space_tm2_br
} -result {0 0 0}

test wide-6 {every rule has a figure} -body {
    lassign [kit_rules [layout m1_spaced.gds]] status output message
    dict keys [figures $output]
} -result {lu_b_violations lu_b_worst_um wide_space_violations wide_space_m1_e wide_space_m1_f wide_space_m2_e wide_space_m2_f wide_space_m3_e wide_space_m3_f wide_space_m4_e wide_space_m4_f wide_space_m5_e wide_space_m5_f wide_space_tm2_br}

# input

test input-1 {missing file exits 2} -body {
    kit_rules [file join $scratch absent.gds]
} -match glob -result {2 {} {error: layout file *absent.gds does not exist}}

test input-2 {garbage file exits 2} -body {
    kit_rules [layout garbage.gds]
} -match glob -result {2 {} {error: layout file *garbage.gds is not a GDS file}}

test input-3 {cut GDS file exits 2 with nothing on stdout} -body {
    lassign [kit_rules [layout cut.gds]] status output message
    list $status $output [string match {*error: cannot read layout file *cut.gds: *} $message]
} -result {2 {} 1}

test input-4 {no arguments give the usage line} -body {
    kit_rules
} -result {2 {} {usage: $PYTHON_EXE scripts/kit_rules.py LAYOUT.gds [TOP_CELL]}}

test input-5 {unknown top cell exits 2} -body {
    kit_rules [layout lu_near.gds] nothere
} -match glob -result {2 {} {error: layout file *lu_near.gds has no cell nothere}}

test input-6 {named top cell is used} -body {
    lassign [kit_rules [layout lu_near.gds] top] status output message
    list $status [dict get [figures $output] lu_b_worst_um]
} -result {0 7.000}

file delete -force $scratch
cleanupTests
