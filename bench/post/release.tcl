source [file join [file dirname [file normalize [info script]]] .. .. scripts measure.tcl]

proc main {} {
    set data [measure::bench_file release.dat]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]

    # the sensing source may report the load current as negative
    set load [measure::orient [measure::column $data i(vload)]]
    set edges [measure::load_edges $time $load]
    if {![dict exists $edges fall_foot]} {
        error "load is never released"
    }

    set release [dict get $edges fall_foot]
    set peak [measure::peak $time $vout $release]
    set low [measure::trough $time $vout [measure::peak_time $time $vout $release]]
    puts [format "vout_peak_v = %.6g" $peak]
    puts [format "vout_low_v = %.6g" $low]
}

if {[catch main message]} {
    puts stderr "release post: $message"
    exit 1
}
