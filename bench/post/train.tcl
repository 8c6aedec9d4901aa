set root [file join [file dirname [file normalize [info script]]] .. ..]
source [file join $root scripts measure.tcl]
source [file join $root scripts train_load.tcl]

namespace eval train {
    variable settle_band 0.01
    variable ripple_limit 2e-3
    variable flat_window 5e-6
}

# samples from one time to another, with both ends interpolated
proc train::window {time value from to} {
    set first [expr {[lsearch -sorted -real -bisect $time $from] + 1}]
    set last [lsearch -sorted -real -bisect $time $to]
    if {$last > 0 && [lindex $time $last] == $to} {
        incr last -1
    }
    set times [list $from {*}[lrange $time $first $last] $to]
    set values [list [measure::interpolate $time $value $from] {*}[lrange $value $first $last] \
        [measure::interpolate $time $value $to]]
    return [list $times $values]
}

proc train::transition {time vout load start end from to} {
    variable settle_band
    variable ripple_limit
    variable flat_window

    # the load must follow the generated schedule
    foreach level [list $from $to] at [list [expr {$start - 5e-6}] [expr {$end - 5e-6}]] {
        set wanted [train_load::amperes $level]
        set found [measure::interpolate $time $load $at]
        if {abs($found - $wanted) > 0.01 * $wanted} {
            error [format "load is %g A at %g s where the schedule has %s; run scripts/train_load.tcl again" $found $at $level]
        }
    }

    set baseline [measure::mean $time $vout [expr {$start - $measure::baseline_span}] $start]
    lassign [window $time $vout $start $end] times values
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]

    # The output must be flat before the next edge, or the next figures start
    # from a moving level.
    lassign [window $time $vout [expr {$end - $flat_window}] $end] late_times late_values
    set ripple [expr {[::tcl::mathfunc::max {*}$late_values] - [::tcl::mathfunc::min {*}$late_values]}]
    if {$ripple > $ripple_limit} {
        error [format "output still moves by %.3g mV at the end of the %s to %s hold" [expr {1e3 * $ripple}] $from $to]
    }
    set settle [measure::settling $times $values $start 1.164 1.236 $settle_band $flat_window 20e-6]

    return [list [expr {1e3 * ($baseline - $low)}] [expr {1e3 * ($high - $baseline)}] [expr {1e6 * $settle}]]
}

proc train::main {} {
    global env
    set data [measure::bench_file train.dat]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]

    # the sensing source may report the load current as negative
    set load [measure::orient [measure::column $data i(vload)]]

    set steps [train_load::schedule]
    set rows [list "from_a,to_a,undershoot_mv,overshoot_mv,settle_us"]
    set worst_undershoot -1e30
    set worst_overshoot -1e30
    foreach step $steps next [lrange $steps 1 end] {
        lassign $step start from to
        set end [expr {$next eq "" ? [train_load::stop_time] : [lindex $next 0]}]
        if {$end > [lindex $time end] * (1 + 1e-9)} {
            error [format "record ends at %g s, before the %s to %s hold ends at %g s" [lindex $time end] $from $to $end]
        }
        set end [expr {min($end, [lindex $time end])}]

        lassign [transition $time $vout $load $start $end $from $to] undershoot overshoot settle
        lappend rows [format "%g,%g,%.4g,%.4g,%.4g" [train_load::amperes $from] [train_load::amperes $to] \
            $undershoot $overshoot $settle]
        set worst_undershoot [expr {max($worst_undershoot, $undershoot)}]
        set worst_overshoot [expr {max($worst_overshoot, $overshoot)}]
    }

    set channel [open [file join $env(SIGNOFF_DIR) train.csv] w]
    puts $channel [join $rows \n]
    close $channel

    puts [format "undershoot_mv = %.6g" $worst_undershoot]
    puts [format "overshoot_mv = %.6g" $worst_overshoot]
}

if {[catch train::main message]} {
    puts stderr "train post: $message"
    exit 1
}
