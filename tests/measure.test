package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]

# scratch folder, away from the current folder
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) measure-test-[pid]]
} else {
    set scratch [file join /tmp measure-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch

# waveform builders

# uniform time grid
proc timebase {step end} {
    set count [expr {round($end / $step)}]
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc piecewise {points times} {
    set values {}
    foreach t $times {
        set value [lindex $points end]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 ne "" && $t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend values $value
    }
    return $values
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# waveform file in the layout that wrdata writes
proc write_waveform {folder name names args} {
    set channel [open [file join $folder $name] w]
    puts $channel " [join $names "  "]"
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set fields {}
        foreach column $args {
            lappend fields [format %.8e [lindex $column $i]]
        }
        puts $channel " [join $fields "  "]"
    }
    close $channel
}

proc mv {volts} {
    format %.3f [expr {1e3 * $volts}]
}

proc us {seconds} {
    format %.3f [expr {1e6 * $seconds}]
}

# post script run on case copies
proc run_post {name folder} {
    global env root scratch
    set saved [pwd]
    set env(SIGNOFF_DIR) $folder
    set errors [file join $scratch stderr.txt]
    cd $root
    set status [catch {
        exec [info nameofexecutable] [file join bench post $name.tcl] 2> $errors
    } output]
    cd $saved
    unset env(SIGNOFF_DIR)
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    if {$status} {
        set output [string map {"child process exited abnormally" ""} $output]
    }
    return [list $status [string trim $output] $message]
}

proc case_folder {name args} {
    global here scratch
    set folder [file join $scratch run-$name]
    file delete -force $folder
    file mkdir $folder
    foreach {case target} $args {
        file copy [file join $here cases $case] [file join $folder $target]
    }
    return $folder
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

# load step waveforms on a 50 ns grid to 60 us
set grid [timebase 50e-9 60e-6]
set light_to_heavy {0 50e-6 20e-6 50e-6 21e-6 3e-3 40e-6 3e-3 41e-6 50e-6 60e-6 50e-6}
set step_load [piecewise $light_to_heavy $grid]

# reading files

test read-1 {columns are read by name} -body {
    set path [write_text good.dat "  time  v(vout)  i(vload)  \n\
        0.000000e+00  1.200000e+00 -5.000000e-05 \n\
        1.000000e-06  1.150000e+00 -3.000000e-03 \n\
        2.000000e-06  1.190000e+00 -3.000000e-03 \n"]
    set data [measure::read $path]
    list [dict keys $data] [measure::column $data i(vload)] [measure::column $data v(vout)]
} -result {{time v(vout) i(vload)} {-5e-5 -0.003 -0.003} {1.2 1.15 1.19}}

test read-2 {committed case files skip their comment line} -body {
    set data [measure::read [file join $here cases loadstep.dat]]
    list [dict keys $data] [llength [measure::column $data time]]
} -result {{time v(vin) i(vload) v(vout)} 761}

test read-3 {missing file fails} -body {
    measure::read [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*absent.dat does not exist}

test read-4 {empty file fails} -body {
    measure::read [write_text empty.dat ""]
} -returnCodes error -match glob -result {*empty.dat is empty}

test read-5 {header without rows fails} -body {
    measure::read [write_text header.dat " time v(vout)\n"]
} -returnCodes error -match glob -result {*fewer than 2 rows*}

test read-6 {short record fails} -body {
    measure::read [file join $here cases short.dat]
} -returnCodes error -match glob -result {*short.dat has fewer than 2 rows*}

test read-7 {non-numeric field fails} -body {
    measure::read [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*line 7: '-nan' in column v(vout) is not a number}

test read-8 {row with a missing field fails} -body {
    measure::read [file join $here cases ragged.dat]
} -returnCodes error -match glob -result {*line 12: 2 fields where the header has 3}

test read-9 {row with an extra field fails} -body {
    measure::read [write_text extra.dat " time v(vout)\n 0 1.2\n 1e-6 1.2 1.3\n 2e-6 1.2\n"]
} -returnCodes error -match glob -result {*line 3: 3 fields where the header has 2}

test read-10 {hexadecimal field is refused} -body {
    measure::read [write_text hex.dat " time v(vout)\n 0 1.2\n 1e-6 0x1A\n"]
} -returnCodes error -match glob -result {*'0x1A' in column v(vout) is not a number}

test read-11 {file without a header line fails} -body {
    measure::read [write_text bare.dat " 0 1.2\n 1e-6 1.2\n 2e-6 1.2\n"]
} -returnCodes error -match glob -result {*expected a header line starting with time*}

test read-12 {time running backwards fails} -body {
    measure::read [write_text twice.dat " time v(vout)\n 0 1.2\n 1e-6 1.2\n 0 1.2\n 1e-6 1.2\n"]
} -returnCodes error -match glob -result {*time goes back from 1e-06 to 0 s}

test read-13 {repeated column name fails} -body {
    measure::read [write_text repeated.dat " time v(vout) time v(vin)\n 0 1.2 0 2.5\n 1e-6 1.2 1e-6 2.5\n"]
} -returnCodes error -match glob -result {*column time appears twice*}

test read-14 {missing column fails} -body {
    set data [measure::read [file join $here cases no_load.dat]]
    measure::column $data i(vload)
} -returnCodes error -match glob -result {no column i(vload) in the waveform*}

test read-15 {case files match their generator} -body {
    set folder [file join $scratch regenerated]
    file mkdir $folder
    exec [info nameofexecutable] [file join $here cases make_cases.tcl] $folder
    set stale {}
    foreach path [lsort [glob -directory $folder *.dat]] {
        set channel [open $path r]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $here cases [file tail $path]] r]
        set committed [read $channel]
        close $channel
        if {$fresh ne $committed} {
            lappend stale [file tail $path]
        }
    }
    list [llength [glob -directory $folder *.dat]] $stale
} -result {6 {}}

# load orientation

test orient-1 {negative load current is flipped} -body {
    lmap sample [measure::orient {0 -5e-5 -3e-3 -3e-3 -5e-5}] {format %g $sample}
} -result {0 5e-05 0.003 0.003 5e-05}

test orient-2 {positive load current is kept} -body {
    measure::orient {5e-5 5e-5 3e-3 5e-5}
} -result {5e-5 5e-5 3e-3 5e-5}

# undershoot

test undershoot-1 {single dip} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.05 23e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 150.000

test undershoot-2 {deeper dip first} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.0 23e-6 1.2 30e-6 1.2 31e-6 1.1 32e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 200.000

test undershoot-3 {deeper dip second} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.2 30e-6 1.2 31e-6 1.0 32e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 200.000

test undershoot-4 {baseline covers only the 2 us before the edge} -body {
    set vout [piecewise {0 1.25 17.9e-6 1.25 18e-6 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 100.000

test undershoot-5 {baseline is a mean, not the last sample} -body {
    set vout [piecewise {0 1.19 18e-6 1.19 20e-6 1.21 21e-6 1.15 23e-6 1.21 60e-6 1.21} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 50.000

test undershoot-6 {mean is weighted by time on uneven steps} -body {
    set times [lsort -real -unique [concat [timebase 100e-9 60e-6] \
        [lmap t [timebase 10e-9 1e-6] {expr {19e-6 + $t}}]]]
    set load [piecewise $light_to_heavy $times]
    set vout [piecewise {0 1.21 19e-6 1.21 19.01e-6 1.19 20e-6 1.19 21e-6 1.05 23e-6 1.2 60e-6 1.2} $times]
    mv [measure::undershoot $times $vout $load]
} -result 150.050

test undershoot-7 {dip after the load falls is ignored} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.2 50e-6 1.2 51e-6 0.9 52e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 100.000

test undershoot-8 {dip before the load rises is ignored} -body {
    set vout [piecewise {0 1.2 5e-6 1.2 6e-6 0.9 7e-6 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result 100.000

test undershoot-9 {window runs to the end when the load stays high} -body {
    set load [piecewise {0 50e-6 20e-6 50e-6 21e-6 3e-3 60e-6 3e-3} $grid]
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.2 50e-6 1.2 51e-6 0.95 52e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $load]
} -result 250.000

test undershoot-10 {output that rises gives a negative figure} -body {
    set vout [piecewise {0 1.19 18e-6 1.19 20e-6 1.21 22e-6 1.25 60e-6 1.25} $grid]
    mv [measure::undershoot $grid $vout $step_load]
} -result -10.000

test undershoot-11 {light load switched on after power-up} -body {
    set load [piecewise {0 0 2e-6 0 2.5e-6 50e-6 20e-6 50e-6 21e-6 3e-3 40e-6 3e-3 41e-6 50e-6 60e-6 50e-6} $grid]
    set vout [piecewise {0 1.0 3e-6 1.0 4e-6 1.2 20e-6 1.2 21e-6 1.05 23e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout $load]
} -result 150.000

test undershoot-12 {negative load current after orientation} -body {
    set load [lmap sample $step_load {expr {-$sample}}]
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.05 23e-6 1.2 60e-6 1.2} $grid]
    mv [measure::undershoot $grid $vout [measure::orient $load]]
} -result 150.000

test undershoot-13 {flat load fails} -body {
    set vout [piecewise {0 1.2 60e-6 1.2} $grid]
    measure::undershoot $grid $vout [piecewise {0 50e-6 60e-6 50e-6} $grid]
} -returnCodes error -match glob -result {load has no rising edge*}

test undershoot-14 {load that only falls fails} -body {
    set vout [piecewise {0 1.2 60e-6 1.2} $grid]
    measure::undershoot $grid $vout [piecewise {0 3e-3 20e-6 3e-3 21e-6 50e-6 60e-6 50e-6} $grid]
} -returnCodes error -match glob -result {load has no rising edge*}

test undershoot-15 {edge too early for a baseline fails} -body {
    set vout [piecewise {0 1.2 60e-6 1.2} $grid]
    measure::undershoot $grid $vout [piecewise {0 50e-6 1e-6 50e-6 2e-6 3e-3 60e-6 3e-3} $grid]
} -returnCodes error -match glob -result {averaging window * lies outside the record*}

test undershoot-16 {lists of unequal length fail} -body {
    measure::undershoot {0 1e-6 2e-6} {1.2 1.2} {0 1 1}
} -returnCodes error -match glob -result {time has 3 samples but the waveform has 2}

# overshoot

test overshoot-1 {single peak} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.195 40e-6 1.195 41.3e-6 1.285 43e-6 1.2 60e-6 1.2} $grid]
    mv [measure::overshoot $grid $vout $step_load]
} -result 90.000

test overshoot-2 {higher peak first} -body {
    set vout [piecewise {0 1.2 40e-6 1.2 41e-6 1.3 43e-6 1.2 50e-6 1.2 51e-6 1.25 52e-6 1.2 60e-6 1.2} $grid]
    mv [measure::overshoot $grid $vout $step_load]
} -result 100.000

test overshoot-3 {higher peak second} -body {
    set vout [piecewise {0 1.2 40e-6 1.2 41e-6 1.25 43e-6 1.2 50e-6 1.2 51e-6 1.3 52e-6 1.2 60e-6 1.2} $grid]
    mv [measure::overshoot $grid $vout $step_load]
} -result 100.000

test overshoot-4 {baseline sits before the falling edge} -body {
    set vout [piecewise {0 1.2 20e-6 1.2 21e-6 1.1 23e-6 1.19 40e-6 1.19 41e-6 1.25 43e-6 1.2 60e-6 1.2} $grid]
    mv [measure::overshoot $grid $vout $step_load]
} -result 60.000

test overshoot-5 {bump under heavy load is ignored} -body {
    set vout [piecewise {0 1.2 30e-6 1.2 31e-6 1.4 32e-6 1.2 40e-6 1.2 41e-6 1.25 43e-6 1.2 60e-6 1.2} $grid]
    mv [measure::overshoot $grid $vout $step_load]
} -result 50.000

test overshoot-6 {load that never falls fails} -body {
    set vout [piecewise {0 1.2 60e-6 1.2} $grid]
    measure::overshoot $grid $vout [piecewise {0 50e-6 20e-6 50e-6 21e-6 3e-3 60e-6 3e-3} $grid]
} -returnCodes error -match glob -result {load has no falling edge*}

test overshoot-7 {flat load fails} -body {
    set vout [piecewise {0 1.2 60e-6 1.2} $grid]
    measure::overshoot $grid $vout [piecewise {0 50e-6 60e-6 50e-6} $grid]
} -returnCodes error -match glob -result {load has no rising edge*}

# peak and trough

test peak-1 {higher peak first} -body {
    measure::peak {0 1 2 3 4 5} {0 1.3 0 1.28 0 0}
} -result 1.3

test peak-2 {higher peak second} -body {
    measure::peak {0 1 2 3 4 5} {0 1.28 0 1.3 0 0}
} -result 1.3

test peak-3 {search from a later time} -body {
    measure::peak {0 1 2 3 4 5} {0 1.3 0 1.25 0 0} 1.5
} -result 1.25

test peak-4 {start between samples is interpolated} -body {
    measure::peak {0 1 2} {3.0 2.0 1.0} 0.5
} -result 2.5

test peak-5 {start after the record fails} -body {
    measure::peak {0 1 2} {3.0 2.0 1.0} 3
} -returnCodes error -match glob -result {*after the record ends*}

test trough-1 {deeper trough first} -body {
    measure::trough {0 1 2 3 4 5} {0 -0.05 0 -0.03 0 0}
} -result -0.05

test trough-2 {deeper trough second} -body {
    measure::trough {0 1 2 3 4 5} {0 -0.03 0 -0.05 0 0}
} -result -0.05

test trough-3 {search from a later time} -body {
    measure::trough {0 1 2 3 4 5} {0 -0.05 0 -0.03 0 0} 1.5
} -result -0.03

test peak-time-1 {time of the higher peak} -body {
    measure::peak_time {0 1 2 3 4 5} {0 1.28 0 1.3 0 0}
} -result 3

test peak-time-2 {search from a later time} -body {
    measure::peak_time {0 1 2 3 4 5} {0 1.3 0 1.25 0 0} 1.5
} -result 3

test peak-time-3 {falling record gives the start time} -body {
    measure::peak_time {0 1 2} {3.0 2.0 1.0} 0.5
} -result 0.5

test peak-time-4 {start after the record fails} -body {
    measure::peak_time {0 1 2} {3.0 2.0 1.0} 3
} -returnCodes error -match glob -result {*after the record ends*}

# settling on a 50 ns grid to 200 us

set long_grid [timebase 50e-9 200e-6]

proc charge {times delay tau level} {
    lmap t $times {
        expr {$t <= $delay ? 0.0 : $level * (1.0 - exp(-($t - $delay) / $tau))}
    }
}

test settle-1 {exponential settle from the start time} -body {
    set vout [charge $long_grid 10e-6 5e-6 1.2]
    us [measure::settling $long_grid $vout 10e-6 1.164 1.236 0.01 20e-6 150e-6]
} -result [format %.3f [expr {5 * log(100)}]]

test settle-2 {time is counted from the given start} -body {
    set vout [charge $long_grid 10e-6 5e-6 1.2]
    us [measure::settling $long_grid $vout 4e-6 1.164 1.236 0.01 20e-6 150e-6]
} -result [format %.3f [expr {6 + 5 * log(100)}]]

test settle-3 {tolerance is a fraction of the final value} -body {
    set vout [charge $long_grid 10e-6 5e-6 1.2]
    us [measure::settling $long_grid $vout 10e-6 1.164 1.236 0.02 20e-6 150e-6]
} -result [format %.3f [expr {5 * log(50)}]]

test settle-4 {overshoot then undershoot, last exit counts} -body {
    set vout [piecewise {0 0 10e-6 1.3 20e-6 1.15 30e-6 1.2 200e-6 1.2} $long_grid]
    us [measure::settling $long_grid $vout 0 1.164 1.236 0.01 20e-6 150e-6]
} -result 27.600

test settle-5 {undershoot then overshoot, last exit counts} -body {
    set vout [piecewise {0 0 10e-6 1.1 20e-6 1.26 30e-6 1.2 200e-6 1.2} $long_grid]
    us [measure::settling $long_grid $vout 0 1.164 1.236 0.01 20e-6 150e-6]
} -result 28.000

test settle-6 {output settled before the start gives zero} -body {
    set vout [piecewise {0 0 5e-6 1.2 200e-6 1.2} $long_grid]
    us [measure::settling $long_grid $vout 10e-6 1.164 1.236 0.01 20e-6 150e-6]
} -result 0.000

test settle-7 {flat 0 V output fails} -body {
    set vout [piecewise {0 0 200e-6 0} $long_grid]
    measure::settling $long_grid $vout 10e-6 1.164 1.236 0.01 20e-6 150e-6
} -returnCodes error -match glob -result {final value 0 lies outside 1.164 to 1.236}

test settle-8 {output still climbing at the end fails} -body {
    set vout [piecewise {0 0 200e-6 1.2} $long_grid]
    measure::settling $long_grid $vout 0 1.164 1.236 0.01 20e-6 150e-6
} -returnCodes error -match glob -result {output still moves at the end of the record*}

test settle-9 {output settled at the wrong level fails} -body {
    set vout [charge $long_grid 10e-6 5e-6 1.0]
    measure::settling $long_grid $vout 10e-6 1.164 1.236 0.01 20e-6 150e-6
} -returnCodes error -match glob -result {final value 1 lies outside 1.164 to 1.236}

test settle-10 {short record fails} -body {
    set times [timebase 50e-9 100e-6]
    set vout [charge $times 10e-6 5e-6 1.2]
    measure::settling $times $vout 10e-6 1.164 1.236 0.01 20e-6 150e-6
} -returnCodes error -match glob -result {record is 0.0001 s long, at least 0.00015 s are needed*}

# ramp start

test ramp-1 {last sample before 1% of the final value} -body {
    set times [timebase 40e-9 60e-6]
    set vin [piecewise {0 0 5e-6 0 15e-6 2.5 60e-6 2.5} $times]
    us [measure::ramp_start $times $vin]
} -result 5.080

test ramp-2 {threshold scales with the final value} -body {
    set times [timebase 80e-9 60e-6]
    set vin [piecewise {0 0 5e-6 0 15e-6 1.5 60e-6 1.5} $times]
    us [measure::ramp_start $times $vin]
} -result 5.040

test ramp-3 {later droop of the supply is ignored} -body {
    set times [timebase 40e-9 60e-6]
    set vin [piecewise {0 0 5e-6 0 15e-6 2.5 30e-6 2.5 31e-6 0 32e-6 2.5 60e-6 2.5} $times]
    us [measure::ramp_start $times $vin]
} -result 5.080

test ramp-4 {supply already up fails} -body {
    set times [timebase 40e-9 60e-6]
    measure::ramp_start $times [piecewise {0 2.5 60e-6 2.5} $times]
} -returnCodes error -match glob -result {supply is already above*}

test ramp-5 {supply that stays at 0 V fails} -body {
    set times [timebase 40e-9 60e-6]
    measure::ramp_start $times [piecewise {0 0 60e-6 0} $times]
} -returnCodes error -match glob -result {supply ends at 0*}

# supply dip on a 50 ns grid to 80 us

set dip_grid [timebase 50e-9 80e-6]
set dip_points {0 0 10e-6 2.5 30e-6 2.5 31e-6 0 41e-6 0 51e-6 2.5 80e-6 2.5}

test dip-1 {fall and return at 0.1% below the final value} -body {
    set vin [piecewise $dip_points $dip_grid]
    lmap t [measure::supply_dip $dip_grid $vin] {us $t}
} -result {30.001 50.990}

test dip-2 {two dips span from the first fall to the last return} -body {
    set vin [piecewise {0 0 10e-6 2.5 30e-6 2.5 31e-6 1.0 35e-6 1.0 36e-6 2.5
        50e-6 2.5 51e-6 0 61e-6 0 71e-6 2.5 80e-6 2.5} $dip_grid]
    lmap t [measure::supply_dip $dip_grid $vin] {us $t}
} -result {30.002 70.990}

test dip-3 {record that starts at the level} -body {
    set vin [piecewise {0 1.5 20e-6 1.5 21e-6 1.0 31e-6 1.0 41e-6 1.5 80e-6 1.5} $dip_grid]
    lmap t [measure::supply_dip $dip_grid $vin] {us $t}
} -result {20.003 40.970}

test dip-4 {supply without a dip fails} -body {
    measure::supply_dip $dip_grid [piecewise {0 0 10e-6 2.5 80e-6 2.5} $dip_grid]
} -returnCodes error -match glob -result {supply does not fall below*}

test dip-5 {supply that ends at 0 V fails} -body {
    measure::supply_dip $dip_grid [piecewise {0 0 10e-6 2.5 30e-6 2.5 31e-6 0 80e-6 0} $dip_grid]
} -returnCodes error -match glob -result {supply ends at 0*}

# post scripts

test post-1 {loadstep figures from a case file} -body {
    lassign [run_post loadstep [case_folder loadstep loadstep.dat loadstep.dat]] status output message
    set result [figures $output]
    list $status [format %.3f [dict get $result undershoot_mv]] [format %.3f [dict get $result overshoot_mv]]
} -result {0 180.000 90.000}

test post-2 {startup figures from a case file} -body {
    lassign [run_post startup [case_folder startup startup.dat startup.dat]] status output message
    set result [figures $output]
    list $status [dict get $result vout_peak_v] [dict get $result vout_low_v] \
        [format %.2f [dict get $result settle_us]]
} -result [list 0 1.28 -0.03 [format %.2f [expr {7 + 5 * log(0.08 / 0.012)}]]]

test post-3 {loadstep without a load column fails} -body {
    lassign [run_post loadstep [case_folder no_load no_load.dat loadstep.dat]] status output message
    list $status $output $message
} -result {1 {} {loadstep post: no column i(vload) in the waveform (columns: time v(vin) v(vout))}}

test post-4 {startup without its file fails} -body {
    lassign [run_post startup [case_folder nothing]] status output message
    list $status $output [string match {startup post: waveform file *startup.dat does not exist} $message]
} -result {1 {} 1}

test post-5 {startup on a garbled file fails} -body {
    lassign [run_post startup [case_folder garbled garbled.dat startup.dat]] status output message
    list $status $output [string match {startup post: *'-nan' in column v(vout) is not a number} $message]
} -result {1 {} 1}

test post-6 {dip figures from a synthetic waveform} -body {
    set times [timebase 50e-9 230e-6]
    set vin [piecewise {0 0 10e-6 2.5 30e-6 2.5 31e-6 0 41e-6 0 51e-6 2.5 230e-6 2.5} $times]
    set vout [piecewise {0 0 20e-6 1.2 30e-6 1.2 31e-6 0 41e-6 0 52e-6 1.3 60e-6 1.2 230e-6 1.2} $times]
    set folder [case_folder dip]
    write_waveform $folder dip.dat {time v(vin) v(vout)} $times $vin $vout
    lassign [run_post dip $folder] status output message
    set result [figures $output]
    list $status [dict get $result vout_peak_v] [dict get $result vout_low_v] \
        [format %.2f [dict get $result settle_us]]
} -result {0 1.3 0 8.05}

test post-7 {release figures ignore the dip at the load step} -body {
    set times [timebase 50e-9 80e-6]
    set load [piecewise {0 0 20e-6 0 21e-6 -3e-3 40e-6 -3e-3 41e-6 -50e-6 80e-6 -50e-6} $times]
    set vout [piecewise {0 1.2 21e-6 1.0 25e-6 1.2 40e-6 1.2 42e-6 1.29 46e-6 1.15
        50e-6 1.2 80e-6 1.2} $times]
    set folder [case_folder release]
    write_waveform $folder release.dat {time v(vout) i(vload)} $times $vout $load
    lassign [run_post release $folder] status output message
    set result [figures $output]
    list $status [dict get $result vout_peak_v] [dict get $result vout_low_v]
} -result {0 1.29 1.15}

test post-8 {release without a falling load fails} -body {
    set times [timebase 50e-9 80e-6]
    set load [piecewise {0 0 20e-6 0 21e-6 3e-3 80e-6 3e-3} $times]
    set vout [piecewise {0 1.2 80e-6 1.2} $times]
    set folder [case_folder held]
    write_waveform $folder release.dat {time v(vout) i(vload)} $times $vout $load
    lassign [run_post release $folder] status output message
    list $status $output $message
} -result {1 {} {release post: load is never released}}

test post-9 {dip without its file fails} -body {
    lassign [run_post dip [case_folder nothing]] status output message
    list $status $output [string match {dip post: waveform file *dip.dat does not exist} $message]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
