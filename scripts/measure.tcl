namespace eval measure {
    # baseline span before a load edge
    variable baseline_span 2e-6
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# waveform files

proc measure::read {file} {
    variable number_pattern

    if {![file isfile $file]} {
        error "waveform file $file does not exist"
    }
    if {[catch {open $file r} channel]} {
        error "cannot open waveform file $file: $channel"
    }
    set text [::read $channel]
    close $channel

    # Lines starting with # are skipped so that generated test cases can name
    # their generator. ngspice writes none.
    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        if {$names eq ""} {
            if {[lindex $fields 0] ne "time"} {
                error "$file line $line_number: expected a header line starting with time, found '[string range $line 0 40]'"
            }
            foreach name $fields {
                if {[info exists columns($name)]} {
                    error "$file: column $name appears twice in the header"
                }
                set columns($name) {}
            }
            set names $fields
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$file line $line_number: [llength $fields] fields where the header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp $number_pattern $field]
                    || [scan $field %g number] != 1
                    || abs($number) > 1.7976931348623157e308} {
                error "$file line $line_number: '$field' in column $name is not a number"
            }
            lappend columns($name) $number
        }
        incr rows
    }

    if {$names eq ""} {
        error "waveform file $file is empty"
    }
    if {$rows < 2} {
        error "waveform file $file has fewer than 2 rows of data"
    }

    # Time running backwards is refused, because several plots written into
    # one file would restart it.
    set previous [lindex $columns(time) 0]
    foreach t [lrange $columns(time) 1 end] {
        if {$t < $previous} {
            error "waveform file $file: time goes back from [format %g $previous] to [format %g $t] s"
        }
        set previous $t
    }

    set data [dict create]
    foreach name $names {
        dict set data $name $columns($name)
    }
    return $data
}

# a waveform that a testbench wrote into its run folder
proc measure::bench_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [read [file join $env(SIGNOFF_DIR) $name]]
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name in the waveform (columns: [dict keys $data])"
    }
    return [dict get $data $name]
}

# list helpers

proc measure::check {time value} {
    if {[llength $time] != [llength $value]} {
        error "time has [llength $time] samples but the waveform has [llength $value]"
    }
    if {[llength $time] < 2} {
        error "waveform has fewer than 2 samples"
    }
}

proc measure::interpolate {time value t} {
    if {$t <= [lindex $time 0]} {
        return [lindex $value 0]
    }
    if {$t >= [lindex $time end]} {
        return [lindex $value end]
    }

    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $value $low]
    set v1 [lindex $value $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# time-weighted mean over uneven steps
proc measure::mean {time value from to} {
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error [format "averaging window %g to %g s lies outside the record (%g to %g s)" $from $to [lindex $time 0] [lindex $time end]]
    }
    if {$to <= $from} {
        error [format "averaging window %g to %g s is empty" $from $to]
    }

    set points [list $from [interpolate $time $value $from]]
    foreach t $time v $value {
        if {$t > $from && $t < $to} {
            lappend points $t $v
        }
    }
    lappend points $to [interpolate $time $value $to]

    set area 0.0
    for {set i 2} {$i < [llength $points]} {incr i 2} {
        lassign [lrange $points [expr {$i - 2}] [expr {$i + 1}]] t0 v0 t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# lowest or highest value, ends interpolated
proc measure::extreme {function time value from to} {
    set best [interpolate $time $value $from]
    set best [::tcl::mathfunc::$function $best [interpolate $time $value $to]]
    foreach t $time v $value {
        if {$t >= $from && $t <= $to} {
            set best [::tcl::mathfunc::$function $best $v]
        }
    }
    return $best
}

# first crossing after start, or -1
proc measure::crossing {value level direction start} {
    set count [llength $value]
    for {set i [expr {$start + 1}]} {$i < $count} {incr i} {
        set previous [lindex $value [expr {$i - 1}]]
        set current [lindex $value $i]
        if {$direction eq "rising"} {
            if {$previous < $level && $current >= $level} {
                return $i
            }
        } elseif {$previous > $level && $current <= $level} {
            return $i
        }
    }
    return -1
}

proc measure::crossing_time {time value level index} {
    set t0 [lindex $time [expr {$index - 1}]]
    set t1 [lindex $time $index]
    set v0 [lindex $value [expr {$index - 1}]]
    set v1 [lindex $value $index]
    if {$v1 == $v0 || $t1 == $t0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# The foot of an edge is found by walking back from the crossing to where the
# load stops moving. The first sample is not taken as the level before the
# edge, because the bench may switch the light load on after power-up.
proc measure::foot {time load index direction tolerance} {
    while {$index > 0} {
        set previous [lindex $load [expr {$index - 1}]]
        set current [lindex $load $index]
        if {[lindex $time [expr {$index - 1}]] == [lindex $time $index]} {
            incr index -1
            continue
        }
        if {$direction eq "rising" && $previous >= $current - $tolerance} {
            break
        }
        if {$direction eq "falling" && $previous <= $current + $tolerance} {
            break
        }
        incr index -1
    }
    return $index
}

# load edges

proc measure::orient {load} {
    set first [lindex $load 0]
    set rise [expr {[::tcl::mathfunc::max {*}$load] - $first}]
    set fall [expr {$first - [::tcl::mathfunc::min {*}$load]}]
    if {$fall > $rise} {
        set flipped {}
        foreach sample $load {
            lappend flipped [expr {-$sample}]
        }
        return $flipped
    }
    return $load
}

proc measure::load_edges {time load} {
    check $time $load

    set first [lindex $load 0]
    set highest [::tcl::mathfunc::max {*}$load]
    set height [expr {$highest - $first}]
    set half [expr {0.5 * ($first + $highest)}]
    set rise [expr {$height > 0 ? [crossing $load $half rising 0] : -1}]
    if {$rise < 0} {
        error "load has no rising edge (it never rises above its first value [format %g $first])"
    }

    set tolerance [expr {1e-6 * $height}]
    set edges [dict create \
        rise_foot [lindex $time [foot $time $load $rise rising $tolerance]] \
        rise_time [crossing_time $time $load $half $rise]]

    set fall [crossing $load $half falling $rise]
    if {$fall >= 0} {
        dict set edges fall_foot [lindex $time [foot $time $load $fall falling $tolerance]]
        dict set edges fall_time [crossing_time $time $load $half $fall]
    }
    return $edges
}

# load step figures

proc measure::undershoot {time value load} {
    variable baseline_span
    check $time $value
    set edges [load_edges $time $load]

    set start [dict get $edges rise_foot]
    set baseline [mean $time $value [expr {$start - $baseline_span}] $start]

    if {[dict exists $edges fall_time]} {
        set end [dict get $edges fall_time]
    } else {
        set end [lindex $time end]
    }
    return [expr {$baseline - [extreme min $time $value $start $end]}]
}

proc measure::overshoot {time value load} {
    variable baseline_span
    check $time $value
    set edges [load_edges $time $load]
    if {![dict exists $edges fall_foot]} {
        error [format "load has no falling edge after its rise at %g s" [dict get $edges rise_time]]
    }

    set start [dict get $edges fall_foot]
    set baseline [mean $time $value [expr {$start - $baseline_span}] $start]
    return [expr {[extreme max $time $value $start [lindex $time end]] - $baseline}]
}

# levels

proc measure::peak {time value {from ""}} {
    return [level max $time $value $from]
}

proc measure::trough {time value {from ""}} {
    return [level min $time $value $from]
}

# time of the highest sample from a start time on
proc measure::peak_time {time value {from ""}} {
    check $time $value
    if {$from eq ""} {
        set from [lindex $time 0]
    }
    if {$from > [lindex $time end]} {
        error [format "search starts at %g s, after the record ends at %g s" $from [lindex $time end]]
    }

    set best_time $from
    set best [interpolate $time $value $from]
    foreach t $time v $value {
        if {$t >= $from && $v > $best} {
            set best $v
            set best_time $t
        }
    }
    return $best_time
}

proc measure::level {function time value from} {
    check $time $value
    if {$from eq ""} {
        set from [lindex $time 0]
    }
    if {$from > [lindex $time end]} {
        error [format "search starts at %g s, after the record ends at %g s" $from [lindex $time end]]
    }
    return [extreme $function $time $value $from [lindex $time end]]
}

# settling

proc measure::settling {time value start low high tolerance flat_window min_record} {
    check $time $value
    set begin [lindex $time 0]
    set end [lindex $time end]

    set length [expr {$end - $begin}]
    if {$length < $min_record} {
        error [format "record is %g s long, at least %g s are needed to judge settling" $length $min_record]
    }
    if {$start > $end} {
        error [format "settling starts at %g s, after the record ends at %g s" $start $end]
    }

    set final [lindex $value end]
    if {$final < $low || $final > $high} {
        error [format "final value %g lies outside %g to %g" $final $low $high]
    }

    set band [expr {$tolerance * abs($final)}]
    foreach t $time v $value {
        if {$t >= $end - $flat_window && abs($v - $final) > $band} {
            error [format "output still moves at the end of the record (%g at %g s is more than %g from the final value %g)" $v $t $band $final]
        }
    }

    # last sample outside the band
    set outside -1
    set index 0
    foreach v $value {
        if {abs($v - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }

    set v0 [lindex $value $outside]
    set level [expr {$v0 > $final ? $final + $band : $final - $band}]
    set settled [crossing_time $time $value $level [expr {$outside + 1}]]
    return [expr {max(0.0, $settled - $start)}]
}

proc measure::ramp_start {time value} {
    check $time $value

    set final [lindex $value end]
    if {$final <= 0} {
        error [format "supply ends at %g, so it has no ramp" $final]
    }
    set threshold [expr {0.01 * $final}]

    set index 0
    foreach v $value {
        if {$v > $threshold} {
            break
        }
        incr index
    }
    if {$index == 0} {
        error [format "supply is already above %g at the start of the record" $threshold]
    }
    return [lindex $time [expr {$index - 1}]]
}

# The supply counts as away from its level once it is 0.1% below its final
# value. The dip is returned as the time it leaves and the time it is back.
proc measure::supply_dip {time value} {
    check $time $value

    set final [lindex $value end]
    if {$final <= 0} {
        error [format "supply ends at %g, so it has no dip" $final]
    }
    set level [expr {0.999 * $final}]

    if {[lindex $value 0] >= $level} {
        set up 0
    } else {
        set up [crossing $value $level rising 0]
    }
    if {$up < 0} {
        error [format "supply never reaches %g" $level]
    }
    set down [crossing $value $level falling $up]
    if {$down < 0} {
        error [format "supply does not fall below %g after reaching it" $level]
    }

    set last $down
    for {set i $down} {$i < [llength $value]} {incr i} {
        if {[lindex $value $i] < $level} {
            set last $i
        }
    }
    return [list [crossing_time $time $value $level $down] \
        [crossing_time $time $value $level [expr {$last + 1}]]]
}
