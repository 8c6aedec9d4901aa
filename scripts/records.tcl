namespace eval records {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable corner_order {tt ss ff}

    # figures of each record, in column order, and the waveform each run writes
    variable figures {
        psrr {vout_op_v psrr_1k_db psrr_100k_db}
        zout {zout_1k_ohm zout_100k_ohm zout_peak_ohm}
        noise {vout_op_v noise_uv_rms noise_1k_nv_rthz}
    }
    variable waveforms {psrr psrr.dat zout zout.dat noise noise.dat train train.dat}
}

source [file join [file dirname [file normalize [info script]]] run_info.tcl]
interp alias {} records::slurp {} run::slurp

# corner, supply and temperature from the header that signoff writes into run.sp
proc records::conditions {run} {
    set text [slurp [file join $run run.sp]]
    if {![regexp -line {^\* run at (\S+), (\S+) V, (\S+) C} $text -> corner vdd temp]} {
        error "[file join $run run.sp] has no line '* run at CORNER, VDD V, TEMP C'"
    }
    return [list $corner $vdd $temp]
}

# The value of a name printed more than once must not change, because the
# record holds one value a run.
proc records::figure {run name} {
    variable number_pattern
    set found {}
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {![file isfile $path]} {
            continue
        }
        foreach {-> value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" [slurp $path]] {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "$run printed no '$name = number'"
    }
    set value [lindex $found 0]
    if {![regexp $number_pattern $value]} {
        error "$run printed $name = $value, which is not a number"
    }
    foreach other $found {
        if {$other != $value} {
            error "$run printed $name as both $value and $other"
        }
    }
    return $value
}

proc records::runs {folder bench} {
    set runs [lsort [glob -nocomplain -types d [file join $folder spec $bench *]]]
    if {[llength $runs] == 0} {
        error "$folder holds no runs of $bench"
    }
    return $runs
}

proc records::check_waveform {run bench} {
    variable waveforms
    set path [file join $run [dict get $waveforms $bench]]
    if {![file isfile $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
}

proc records::order {row} {
    variable corner_order
    lassign $row corner vdd temp
    set rank [lsearch -exact $corner_order $corner]
    return [list [expr {$rank < 0 ? [llength $corner_order] : $rank}] $corner $vdd $temp]
}

proc records::compare {left right} {
    foreach a [order $left] b [order $right] {
        set result [expr {[string is double -strict $a] && [string is double -strict $b]
            ? ($a < $b ? -1 : $a > $b ? 1 : 0) : [string compare $a $b]}]
        if {$result != 0} {
            return $result
        }
    }
    return 0
}

proc records::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# corner, conditions and figures, one line a run
proc records::table {folder bench target} {
    variable figures
    set names [dict get $figures $bench]
    set rows {}
    foreach run [runs $folder $bench] {
        check_waveform $run $bench
        set row [conditions $run]
        foreach name $names {
            lappend row [figure $run $name]
        }
        lappend row [file join spec $bench [file tail $run]]
        lappend rows $row
    }

    set lines [list "# from $folder" [join [list corner vdd_v temp_c {*}$names run] ,]]
    foreach row [lsort -command records::compare $rows] {
        lappend lines [join $row ,]
    }
    write $target $lines
}

proc records::train {folder target} {
    set runs [runs $folder train]
    if {[llength $runs] != 1} {
        error "$folder holds [llength $runs] runs of train, where one is expected"
    }
    set run [lindex $runs 0]
    check_waveform $run train
    lassign [conditions $run] corner vdd temp

    set lines [list "from_a,to_a,undershoot_mv,overshoot_mv,settle_us"]
    foreach row [run::train_rows [file join $run train.csv]] {
        lappend lines [join $row ,]
    }
    write $target [list "# from $run at $corner, $vdd V, $temp C" {*}$lines]
}

proc records::main {arguments} {
    set root [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "build/records"}]
    set transistors [file join $root transistors]
    foreach bench {psrr zout noise} {
        table $transistors $bench [file join $root $bench.csv]
    }
    train [file join $root train_tt] [file join $root train_tt_transistors.csv]
}

if {[catch {records::main $argv} message]} {
    puts stderr "records: $message"
    exit 1
}
