source [file join [file dirname [file normalize [info script]]] .. .. scripts measure.tcl]

proc main {} {
    set data [measure::bench_file dip.dat]
    set time [measure::column $data time]
    set vin [measure::column $data v(vin)]
    set vout [measure::column $data v(vout)]

    lassign [measure::supply_dip $time $vin] fall back
    set peak [measure::peak $time $vout $fall]
    set low [measure::trough $time $vout $fall]
    set settle [measure::settling $time $vout $back 1.164 1.236 0.01 20e-6 150e-6]

    puts [format "vout_peak_v = %.6g" $peak]
    puts [format "vout_low_v = %.6g" $low]
    puts [format "settle_us = %.6g" [expr {1e6 * $settle}]]
}

if {[catch main message]} {
    puts stderr "dip post: $message"
    exit 1
}
