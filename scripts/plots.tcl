package require Tcl 8.6

if {[llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/plots.tcl ?SIGNOFF_DIR? ?PLOT_DIR?"
    exit 2
}
set signoff_name [lindex [concat $argv build/signoff/ldo] 0]
set signoff_dir [file normalize $signoff_name]
set plot_dir [file normalize [lindex [concat [lrange $argv 1 1] doc/plots] 0]]
set corner_order {tt ss ff sf fs}
set listing {}

# run folders

source [file join [file dirname [file normalize [info script]]] run_info.tcl]
interp alias {} conditions {} run::folder_conditions
interp alias {} number {} run::number

proc compare_runs {left right} {
    set order [expr {[lsearch -exact $::corner_order [dict get $left corner]] - [lsearch -exact $::corner_order [dict get $right corner]]}]
    if {$order != 0} {
        return $order
    }
    foreach key {temp vdd iload} {
        if {[dict exists $left $key] && [dict exists $right $key]} {
            set a [number [dict get $left $key]]
            set b [number [dict get $right $key]]
            if {$a != $b} {
                return [expr {$a < $b ? -1 : 1}]
            }
        }
    }
    return [string compare [dict get $left folder] [dict get $right folder]]
}

# Mismatch samples are left out, and so are runs that do not name every key in
# needs, so that one figure does not mix rows run at the corner's own supply or
# temperature with rows run at the ends of the range.
proc runs {bench {needs {}} {matching {}}} {
    set bench_dir [file join $::signoff_dir spec $bench]
    if {![file isdirectory $bench_dir]} {
        error "no run folders for $bench: $bench_dir is missing"
    }
    set found {}
    foreach folder [glob -nocomplain -types d -directory $bench_dir *] {
        set where [conditions $folder]
        if {[dict exists $where sample]} {
            continue
        }
        set wanted 1
        foreach key $needs {
            if {![dict exists $where $key]} {
                set wanted 0
            }
        }
        dict for {key value} $matching {
            if {![dict exists $where $key] || [dict get $where $key] ne $value} {
                set wanted 0
            }
        }
        if {$wanted} {
            dict set where folder $folder
            lappend found $where
        }
    }
    if {$found eq ""} {
        error "no runs of $bench in $bench_dir with [join [concat $needs $matching]]"
    }
    return [lsort -command compare_runs $found]
}

proc relative {folder} {
    return [string range $folder [string length $::signoff_dir/] end]
}

proc label {where {keys {temp vdd}}} {
    set words [list [dict get $where corner]]
    foreach key $keys {
        if {![dict exists $where $key]} {
            continue
        }
        set value [dict get $where $key]
        switch -- $key {
            temp {lappend words "$value °C"}
            vdd {lappend words "$value V"}
            iload {lappend words [current_label $value]}
            default {lappend words "$key $value"}
        }
    }
    return [join $words ", "]
}

proc current_label {value} {
    set amperes [number $value]
    if {$amperes >= 1e-3} {
        return "[format %g [expr {$amperes * 1e3}]] mA"
    }
    return "[format %g [expr {$amperes * 1e6}]] uA"
}

# Colour follows the corner, light for the high supply, and the line is dashed
# above room temperature.
proc style {where} {
    set shades {
        tt {#08519c #6baed6} ss {#a50f15 #fb6a4a} ff {#006d2c #74c476}
        sf {#54278f #9e9ac8} fs {#8c510a #d8b365}
    }
    set pair {#000000 #737373}
    if {[dict exists $shades [dict get $where corner]]} {
        set pair [dict get $shades [dict get $where corner]]
    }
    set color [lindex $pair 0]
    if {[dict exists $where vdd] && [number [dict get $where vdd]] >= 3.0} {
        set color [lindex $pair 1]
    }
    set dash 1
    if {[dict exists $where temp] && [number [dict get $where temp]] > 50} {
        set dash 2
    }
    return "lc rgb '$color' dt $dash lw 1.5"
}

# data files

proc read_table {file columns} {
    set text [run::slurp $file]
    set header {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq ""} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            foreach column $columns {
                set index [lsearch -exact $header $column]
                if {$index < 0} {
                    error "$file has no column $column (its columns are $header)"
                }
                lappend indices $index
                set table($column) {}
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$file line $line_number: [llength $fields] fields where the header has [llength $header]"
        }
        foreach column $columns index $indices {
            set field [lindex $fields $index]
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e300} {
                error "$file line $line_number: '$field' in column $column is not a number"
            }
            lappend table($column) $field
        }
    }
    if {$header eq ""} {
        error "$file is empty"
    }
    if {[llength $table([lindex $columns 0])] < 2} {
        error "$file has fewer than 2 rows of data"
    }
    return [array get table]
}

# rows of a table whose first listed column lies within low and high, plus one
# row either side so that the lines reach the edges of the plot
proc window {table columns low high} {
    set scale [dict get $table [lindex $columns 0]]
    set first 0
    while {$first < [llength $scale] - 1 && [lindex $scale $first+1] < $low} {
        incr first
    }
    set last [expr {[llength $scale] - 1}]
    while {$last > 0 && [lindex $scale $last-1] > $high} {
        incr last -1
    }
    set result {}
    foreach column $columns {
        dict set result $column [lrange [dict get $table $column] $first $last]
    }
    return $result
}

proc times_of_edges {file time load} {
    set low [tcl::mathfunc::min {*}$load]
    set high [tcl::mathfunc::max {*}$load]
    set middle [expr {($low + $high) / 2}]
    set edges {}
    foreach t [lrange $time 1 end] previous [lrange $load 0 end-1] present [lrange $load 1 end] {
        if {($previous < $middle) != ($present < $middle)} {
            lappend edges $t
        }
    }
    if {$edges eq ""} {
        error "$file: no load edge in the load current"
    }
    return $edges
}

# mean of value over the last span seconds before end, by the trapezoid rule
proc average_before {time value end span} {
    set sum 0.0
    set start [expr {$end - $span}]
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] v0 [lrange $value 0 end-1] v1 [lrange $value 1 end] {
        if {$t1 <= $start || $t0 >= $end || $t1 == $t0} {
            continue
        }
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $end)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set sum [expr {$sum + ($b - $a) * ($va + $vb) / 2}]
    }
    return [expr {$sum / $span}]
}

# gnuplot

proc datablock {name args} {
    set text "\$$name << EOD\n"
    set count [llength [lindex $args 0]]
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach column $args {
            lappend fields [lindex $column $row]
        }
        append text [join $fields " "] \n
    }
    append text "EOD\n"
    return $text
}

proc preamble {png {height 400}} {
    return [join [list \
        "set terminal pngcairo size 640,$height font 'DejaVu Sans,9' noenhanced" \
        "set output '[file join $::plot_dir $png]'" \
        "set grid lc rgb '#d9d9d9'" \
        "set key box lc rgb '#bdbdbd' samplen 2.5 spacing 1.1 width -2" \
        "set border lc rgb '#404040'" \
        "set lmargin at screen 0.11" \
        "set rmargin at screen 0.71" \
        "set tmargin at screen 0.90" \
        "set bmargin at screen 0.12" \
        "set key at screen 0.73, screen 0.90 left top Left reverse" \
        ""] \n]
}

proc draw {png script runs} {
    set channel [file tempfile script_file plots.gp]
    puts $channel $script
    close $channel
    set failed [catch {exec gnuplot $script_file} output]
    file delete $script_file
    if {$failed || $output ne ""} {
        error "gnuplot failed on $png: $output"
    }
    set file [file join $::plot_dir $png]
    if {![file isfile $file] || [file size $file] == 0} {
        error "gnuplot wrote no $file"
    }
    set folders {}
    foreach where $runs {
        lappend folders [relative [dict get $where folder]]
    }
    lappend ::listing "$png [join $folders]"
}

# loop gain

proc plot_loopgain {} {
    set runs [runs loopgain {temp vdd}]
    set breaks {1 {feedback break (vfb to inn)} 2 {pass-gate break (drive to pg)}}
    foreach load {10u 5m} {
        dict for {break where_broken} $breaks {
            set png loopgain_${load}_break$break.png
            set blocks ""
            set gain_lines {}
            set phase_lines {}
            set index 0
            foreach where $runs {
                set file [file join [dict get $where folder] loopgain_${load}_break$break.dat]
                set table [read_table $file {frequency gain_db phase_deg}]
                incr index
                append blocks [datablock run$index [dict get $table frequency] [dict get $table gain_db] [dict get $table phase_deg]]
                lappend gain_lines "\$run$index using 1:2 with lines [style $where] title '[label $where]'"
                lappend phase_lines "\$run$index using 1:3 with lines [style $where] notitle"
            }
            set script [preamble $png 600]
            append script $blocks [string map [list @TITLE@ "Loop gain at [current_label $load], $where_broken" \
                    @GAIN@ [join $gain_lines ", \\\n    "] @PHASE@ [join $phase_lines ", \\\n    "]] {
set multiplot title '@TITLE@'
set logscale x
set xrange [1:1e9]
set tmargin at screen 0.90
set bmargin at screen 0.53
set format x ''
set ylabel 'gain (dB)'
plot @GAIN@
set tmargin at screen 0.50
set bmargin at screen 0.11
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set ytics 90
plot @PHASE@
unset multiplot
}]
            draw $png $script $runs
        }
    }
}

# load step

# The time window runs from a little before the first load edge to a while
# after the last, taken from the first run, so that every run shares one axis.
proc step_window {file time load} {
    set edges [times_of_edges $file $time $load]
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    return [list [expr {max([lindex $time 0], [lindex $edges 0] - 0.05 * $span)}] \
        [expr {min([lindex $time end], [lindex $edges end] + 0.1 * $span)}]]
}

proc load_block {table time_column load_column range} {
    set step [window $table [list $time_column $load_column] {*}$range]
    set milliamperes {}
    foreach current [dict get $step $load_column] {
        lappend milliamperes [expr {abs($current) * 1e3}]
    }
    return [datablock load [dict get $step $time_column] $milliamperes]
}

proc step_script {png title range blocks lines} {
    set script [preamble $png]
    append script $blocks [string map [list @TITLE@ $title @LOW@ [expr {[lindex $range 0] * 1e6}] \
            @HIGH@ [expr {[lindex $range 1] * 1e6}] @LINES@ [join $lines ", \\\n    "]] {
set multiplot title '@TITLE@'
set xrange [@LOW@:@HIGH@]
set bmargin at screen 0.36
set format x ''
set ylabel 'output (V)'
plot @LINES@
set tmargin at screen 0.32
set bmargin at screen 0.12
set format x '%g'
set xlabel 'time (us)'
set ylabel 'load (mA)'
set yrange [0:*]
set ytics 0, 1
plot $load using ($1 * 1e6):2 with lines lc rgb '#404040' lw 1 notitle
unset multiplot
}]
    return $script
}

proc plot_loadstep {} {
    set runs [runs loadstep {temp vdd}]
    set png loadstep.png
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set file [file join [dict get $where folder] loadstep.dat]
        set table [read_table $file {time v(vout) i(vload)}]
        if {$index == 0} {
            set range [step_window $file [dict get $table time] [dict get $table i(vload)]]
            append blocks [load_block $table time i(vload) $range]
        }
        incr index
        append blocks [datablock run$index {*}[dict values [window $table {time v(vout)} {*}$range]]]
        lappend lines "\$run$index using (\$1 * 1e6):2 with lines [style $where] title '[label $where]'"
    }
    draw $png [step_script $png "Load step from 50 uA to 3 mA and back, 1 us edges" $range $blocks $lines] $runs
}

# start-up

proc plot_startup {} {
    foreach load {10u 5m} {
        set runs [runs startup {temp} [list vdd 2.5 iload $load]]
        set png startup_$load.png
        set blocks ""
        set lines {}
        set index 0
        foreach where $runs {
            set file [file join [dict get $where folder] startup.dat]
            set table [read_table $file {time v(vin) v(vout)}]
            incr index
            if {$index == 1} {
                append blocks [datablock supply [dict get $table time] [dict get $table v(vin)]]
            }
            append blocks [datablock run$index [dict get $table time] [dict get $table v(vout)]]
            lappend lines "\$run$index using (\$1 * 1e6):2 with lines [style $where] title '[label $where temp]'"
        }
        lappend lines "\$supply using (\$1 * 1e6):2 with lines lc rgb '#969696' lw 1 title 'supply'"

        set script [preamble $png]
        append script $blocks [string map [list @TITLE@ "Start-up on a 10 us ramp to 2.5 V, [current_label $load] resistive load" \
                @LINES@ [join $lines ", \\\n    "]] {
set title '@TITLE@'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set yrange [0:2.7]
set xrange [0:100]
plot @LINES@
}]
        draw $png $script $runs
    }
}

# output against supply and load

proc plot_line {} {
    set runs [runs line {temp}]
    set png line.png
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set table [read_table [file join [dict get $where folder] line.dat] {supply vout}]
        incr index
        append blocks [datablock run$index [dict get $table supply] [dict get $table vout]]
        lappend lines "\$run$index using 1:2 with linespoints pt 7 ps 0.6 [style $where] title '[label $where temp]'"
    }

    set script [preamble $png]
    append script $blocks [string map [list @LINES@ [join $lines ", \\\n    "]] {
set title 'Output against supply at 1 mA'
set xlabel 'supply (V)'
set ylabel 'output (V)'
set format y '%.4f'
set lmargin at screen 0.13
set xrange [1.4:3.4]
plot @LINES@
}]
    draw $png $script $runs
}

# Each load is held until the current changes, and the output is averaged over
# the last 5 us of it, the window that the deck's own figures use.
proc plot_regulation {} {
    set runs [runs regulation {temp vdd}]
    set png regulation.png
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set file [file join [dict get $where folder] regulation.dat]
        set table [read_table $file {time v(vout) @iload[current]}]
        set time [dict get $table time]
        set vout [dict get $table v(vout)]
        set current {}
        foreach value [dict get $table @iload\[current\]] {
            lappend current [expr {abs($value)}]
        }

        # held loads, as first and last rows
        set held {}
        set start 0
        for {set row 1} {$row <= [llength $time]} {incr row} {
            if {$row < [llength $time]} {
                set level [lindex $current $start]
                if {abs([lindex $current $row] - $level) <= max(0.01 * $level, 1e-9)} {
                    continue
                }
            }
            lappend held $start [expr {$row - 1}]
            set start $row
        }

        set loads {}
        set outputs {}
        foreach {first last} $held {
            set end [lindex $time $last]
            if {[lindex $current $first] > 1e-9 && $end - [lindex $time $first] >= 10e-6} {
                lappend loads [lindex $current $last]
                lappend outputs [average_before $time $vout $end 5e-6]
            }
        }
        if {[llength $loads] < 2} {
            error "$file: fewer than 2 held loads found"
        }
        incr index
        append blocks [datablock run$index $loads $outputs]
        lappend lines "\$run$index using (\$1 * 1e3):2 with linespoints pt 7 ps 0.6 [style $where] title '[label $where]'"
    }

    set script [preamble $png]
    append script $blocks [string map [list @LINES@ [join $lines ", \\\n    "]] {
set title 'Output against load after power-up'
set logscale x
set xlabel 'load current (mA)'
set ylabel 'output (V)'
set format y '%.4f'
set lmargin at screen 0.13
set xrange [0.008:6]
plot @LINES@
}]
    draw $png $script $runs
}

# dropout

proc plot_dropout {} {
    set runs [runs dropout {temp}]
    set png dropout.png
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set file [file join [dict get $where folder] dropout.dat]
        set table [read_table $file {time v(vin) v(vout)}]
        set supply [dict get $table v(vin)]

        # from the last row at the highest supply, leaving out the power-up
        set top [tcl::mathfunc::max {*}$supply]
        set first [llength $supply]
        while {[lindex $supply $first-1] < $top} {
            incr first -1
        }
        incr index
        append blocks [datablock run$index [lrange $supply $first end] [lrange [dict get $table v(vout)] $first end]]
        lappend lines "\$run$index using 1:2 with lines [style $where] title '[label $where temp]'"
    }

    set script [preamble $png]
    append script $blocks [string map [list @LINES@ [join $lines ", \\\n    "]] {
set title 'Output on a supply fall of 0.05 mV/us at 5 mA'
set xlabel 'supply (V)'
set ylabel 'output (V)'
set xrange [1.15:1.38]
set yrange [0:1.3]
plot @LINES@
}]
    draw $png $script $runs
}

# supply rejection

proc plot_psrr {} {
    set runs [runs psrr {temp vdd}]
    set png psrr.png
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set table [read_table [file join [dict get $where folder] psrr.dat] {frequency rejection_db}]
        incr index
        append blocks [datablock run$index [dict get $table frequency] [dict get $table rejection_db]]
        lappend lines "\$run$index using 1:2 with lines [style $where] title '[label $where]'"
    }

    set script [preamble $png]
    append script $blocks [string map [list @LINES@ [join $lines ", \\\n    "]] {
set title 'Supply rejection at 1 mA'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
plot @LINES@
}]
    draw $png $script $runs
}

# model against transistors

proc plot_model {} {
    set runs [runs model]
    set png model_step.png

    # one colour for each run, because the dash tells model from transistors
    set colors {#08519c #a50f15 #006d2c #54278f #8c510a #252525 #6baed6 #fb6a4a #74c476}
    set blocks ""
    set lines {}
    set index 0
    foreach where $runs {
        set file [file join [dict get $where folder] model_step.dat]
        set table [read_table $file {time vout_model vout_transistors iload}]
        if {$index == 0} {
            set range [step_window $file [dict get $table time] [dict get $table iload]]
            append blocks [load_block $table time iload $range]
        }
        incr index
        append blocks [datablock run$index {*}[dict values [window $table {time vout_transistors vout_model} {*}$range]]]

        # the folder names only the corner, so supply and temperature come from signoff's header
        set header [run::slurp [file join [dict get $where folder] header.spice]]
        if {![regexp -line {^\.temp\s+(\S+)} $header -> temp] || ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $header -> vdd]} {
            error "[file join [dict get $where folder] header.spice] gives no temperature or supply"
        }
        dict set where temp $temp
        dict set where vdd $vdd
        set color [lindex $colors [expr {($index - 1) % [llength $colors]}]]
        lappend lines "\$run$index using (\$1 * 1e6):2 with lines lc rgb '$color' dt 1 lw 1.5 title '[label $where]'"
        lappend lines "\$run$index using (\$1 * 1e6):3 with lines lc rgb '$color' dt 2 lw 1.5 notitle"
    }
    lappend lines "NaN with lines lc rgb '#404040' dt 1 lw 1.5 title 'transistors'"
    lappend lines "NaN with lines lc rgb '#404040' dt 2 lw 1.5 title 'Verilog-A model'"
    draw $png [step_script $png "Load step, Verilog-A model against transistors" $range $blocks $lines] $runs
}

proc main {} {
    if {![file isdirectory [file join $::signoff_dir spec]]} {
        error "$::signoff_dir holds no spec folder"
    }
    file mkdir $::plot_dir

    # a failed run must leave no listing beside a partial set of figures
    file delete [file join $::plot_dir plots.txt]
    plot_loopgain
    plot_loadstep
    plot_startup
    plot_line
    plot_regulation
    plot_dropout
    plot_psrr
    plot_model

    set channel [open [file join $::plot_dir plots.txt] w]
    puts $channel "written by scripts/plots.tcl from $::signoff_name"
    puts $channel [join $::listing \n]
    close $channel
}

if {[catch main message]} {
    puts stderr "plots: $message"
    exit 1
}
