namespace eval run {}

proc run::slurp {file} {
    if {![file isfile $file]} {
        error "$file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc run::verdict {report_file} {
    if {![regexp {"verdict"\s*:\s*"([^"]+)"} [slurp $report_file] -> verdict]} {
        error "no verdict in $report_file"
    }
    return $verdict
}

# The tree is compared now, not when the run was made, so a change made after
# the run also shows as uncommitted.
proc run::commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[exec git status --porcelain --untracked-files=no -- spice bench signoff scripts] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc run::finished {report_file} {
    return [clock format [file mtime $report_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# wall seconds and core count, as make signoff writes them
proc run::wall {wall_file} {
    if {[scan [slurp $wall_file] "%d %d" wall cores] != 2} {
        error "$wall_file does not hold the wall time and the core count"
    }
    return [list $wall $cores]
}

# corner and conditions from a run folder name such as ss_temp_125_vdd_1.5
proc run::folder_conditions {folder} {
    set fields [split [file tail $folder] _]
    set where [dict create corner [lindex $fields 0]]
    foreach {key value} [lrange $fields 1 end] {
        dict set where $key $value
    }
    return $where
}

# a number as ngspice or signoff prints it, with an optional scale suffix
proc run::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# rows of a train.csv that bench/post/train.tcl wrote, each a list of five numbers
proc run::train_rows {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header "from_a,to_a,undershoot_mv,overshoot_mv,settle_us"
    if {[lindex $lines 0] ne $header} {
        error "$path does not start with the line $header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: '$line' does not have 5 fields"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path: '$field' in '$line' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no transitions"
    }
    return $rows
}

# Seconds of simulation in one run folder, from the command file that signoff
# writes as it starts the run to the last write of the run's log. ngspice prints
# its own elapsed time only for some decks (iq does, loadstep does not), so the
# file times are read instead. They agree with it to a few milliseconds, and
# ngspice runs single-threaded, so the span stands for CPU time.
proc run::simulation_seconds {folder} {
    set seconds 0
    set found 0
    foreach command [glob -nocomplain -type f -directory $folder *.log.cmd] {
        set log [file rootname $command]
        if {[file tail $log] ni {run.log command.log}} {
            continue
        }
        if {![file isfile $log]} {
            error "$log is missing"
        }
        set span [expr {[file mtime $log] - [file mtime $command]}]
        if {$span < 0} {
            error "$log is older than [file tail $command]"
        }
        incr seconds $span
        incr found
    }
    if {$found == 0} {
        error "no run.log.cmd or command.log.cmd in $folder"
    }
    return $seconds
}

# simulation seconds of each bench in a spec folder, summed over its runs
proc run::bench_seconds {spec} {
    set benches [lsort [glob -nocomplain -type d -directory $spec *]]
    if {[llength $benches] == 0} {
        error "no bench folders in $spec"
    }
    set totals [dict create]
    foreach bench $benches {
        set runs [glob -nocomplain -type d -directory $bench *]
        if {[llength $runs] == 0} {
            error "no run folders in $bench"
        }
        set seconds 0
        foreach folder $runs {
            incr seconds [simulation_seconds $folder]
        }
        dict set totals [file tail $bench] $seconds
    }
    return $totals
}
