source [file join [file dirname [info script]] run_info.tcl]
interp alias {} slurp {} run::slurp

set core_configs [lassign $argv config readme]
set name [file rootname [file tail $config]]
set table_file build/signoff/$name/spec/table.md
set report_file build/signoff/$name/report.json
set wall_file build/signoff/$name.wall_s

foreach file [list $table_file $report_file $wall_file $readme] {
    if {![file isfile $file]} {
        puts stderr "results: $file is missing; run make signoff first"
        exit 1
    }
}

if {[catch {
    set verdict [run::verdict $report_file]
    lassign [run::wall $wall_file] wall cores
} message]} {
    puts stderr "results: $message"
    exit 1
}
if {[catch {set bench_seconds [run::bench_seconds build/signoff/$name/spec]} message]} {
    puts stderr "results: $message"
    exit 1
}
set commit [run::commit]
set stamp [run::finished $report_file]

# figures that no row judges, read from the logs of the same run
set extras {
    iq iq_ua "ground current at no load, uA"
    dropout vin_clear_v "supply at which run clears on the slow fall at 5 mA, V"
    dropout pass_error_pct "output error at 5 mA with the supply 10 mV above the clearing level, against light load, %"
    vout tail_vds_v "lowest drain voltage of the inp tail half, V"
    vout tail2_vds_v "lowest drain voltage of the inn tail half, V"
    vout boost_sensor_vsg_mv "boost sensor gate-source voltage at rest, mV"
    loadstep boost_peak_ua "boost peak pull-down current, uA"
    regulation boost_peak_ua "boost peak pull-down current on the regulation steps, uA"
    loadstep overshoot_mv "overshoot on the 3 mA to 50 uA step, mV"
    loopgain ugf_hz "loop unity-gain frequency, Hz"
    loopgain gm_db "loop gain margin, dB"
    loopgain dc_gain_db "DC loop gain, dB"
    psrr psrr_1k_db "supply rejection at 1 kHz, dB"
    startup vin_minus_pg_v "largest VIN minus pg before the reference is up, V"
    startup vout_low_v "lowest output during start-up, V"
}
set rows "| Figure | Testbench | Least | Where | Greatest | Where |\n|---|---|---|---|---|---|\n"
foreach {bench figure about} $extras {
    set least {}
    set greatest {}
    foreach log [glob -nocomplain build/signoff/$name/spec/$bench/*/run.log build/signoff/$name/spec/$bench/*/post.log] {
        set where [file tail [file dirname $log]]
        foreach line [split [slurp $log] \n] {
            if {![regexp "^\\s*$figure\\s*=\\s*(\\S+)" $line -> value] || ![string is double -strict $value]} {
                continue
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $where]
            }
            if {$greatest eq "" || $value > [lindex $greatest 0]} {
                set greatest [list $value $where]
            }
        }
    }
    if {$least eq ""} {
        puts stderr "results: no $figure in the $bench logs of $name"
        exit 1
    }
    append rows [format "| %s | %s | %.4g | %s | %.4g | %s |\n" $about $bench {*}$least {*}$greatest]
}

# benches that cost the most CPU time
set costs {}
foreach {bench seconds} [lrange [lsort -stride 2 -index 1 -real -decreasing $bench_seconds] 0 9] {
    lappend costs [format "%s (%.1f min)" $bench [expr {$seconds / 60.0}]]
}
if {[llength $costs] > 1} {
    set costs "[join [lrange $costs 0 end-1] {, }] and [lindex $costs end]"
} else {
    set costs [lindex $costs 0]
}

set block "<!-- results: written by scripts/results.tcl -->\n"
append block "From `signoff run $config` on commit $commit, finished $stamp, verdict $verdict, $wall s wall time on $cores cores. ldo_core is extracted from its layout in every row, and ldo_bias, ldo_pass and ldo_div are schematics with estimated wire loads, which is why signoff's status reads \"on the schematic\". The benches that cost the most CPU time were $costs, each the sum of its single-threaded simulation runs.\n\n"
append block [string trim [slurp $table_file]] "\n"
append block "\nOther figures of the same run, which no row judges:\n\n" $rows

# the drawn core's own configuration
foreach core $core_configs {
    set core_name [file rootname [file tail $core]]
    if {[catch {
        set core_verdict [run::verdict build/signoff/$core_name/report.json]
        lassign [run::wall build/signoff/$core_name.wall_s] core_wall core_cores
    }]} {
        puts stderr "results: no verdict or wall time for $core_name"
        exit 1
    }
    append block "\nFrom `signoff run $core` in the same check, verdict $core_verdict, $core_wall s wall time on $core_cores cores, with DRC, LVS and extraction of the drawn core:\n\n"
    append block [string trim [slurp build/signoff/$core_name/spec/table.md]] "\n"
}
append block "<!-- end of results -->"

set text [slurp $readme]
set pattern {<!-- results: written by scripts/results.tcl -->.*?<!-- end of results -->}
if {![regexp $pattern $text]} {
    puts stderr "results: $readme has no results markers"
    exit 1
}
set channel [open $readme w]
puts -nonewline $channel [regsub $pattern $text [string map {\\ \\\\ & \\&} $block]]
close $channel
