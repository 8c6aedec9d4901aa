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
