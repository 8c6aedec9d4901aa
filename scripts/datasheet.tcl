package require Tcl 8.6
package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts run_info.tcl]
interp alias {} slurp {} run::slurp

namespace eval sheet {
    variable corner_order {tt ss ff sf fs}
    variable nominal_v 1.2

    # block run of bench/model.tcl that fits each model parameter
    variable blocks {
        pass {divider_ratio divider_ohm pass_vt_v pass_slope pass_spec_a}
        pass_ac {pg_f out_f}
        core {pair_gm_s mirror_gm_s mirror_vsg_v nd_f amp_ohm amp_vsg_v amp_f shunt_ohm shunt_f cc_f rz_ohm cm_f sense_f}
        force {pair_max_a stage2_sink_a stage2_vt_v stage2_slope stage2_spec_a sensor_vt_v sensor_slope sensor_spec_a
            boost_vt_v boost_slope boost_spec_a boost_max_a boost_gain}
    }
    variable block_about {
        pass "pass device and divider, DC"
        pass_ac "pass device capacitances"
        core "core at rest, AC admittances"
        force "stage 2 and boost against a forced n1"
    }
}

# configuration files

proc sheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    regexp {^(\S+)} $text -> word
    switch -- $word {
        true {return 1}
        false {return 0}
    }
    return $text
}

# tables of a TOML file as {kind dict} pairs, with included files first
proc sheet::toml_read {file} {
    set tables {}
    set kind ""
    set table {}
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$kind ne ""} {
                lappend tables [list $kind $table]
            }
            set kind $name
            set table {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [toml_value $value]
        if {$kind eq "" && $key eq "include"} {
            lappend tables {*}[toml_read [file join $::root $value]]
        } elseif {$kind ne ""} {
            dict set table $key $value
        }
    }
    if {$kind ne ""} {
        lappend tables [list $kind $table]
    }
    return $tables
}

proc sheet::toml_tables {file kind} {
    set found {}
    foreach pair [toml_read $file] {
        if {[lindex $pair 0] eq $kind} {
            lappend found [lindex $pair 1]
        }
    }
    return $found
}

proc sheet::spec_row {name} {
    variable spec_rows
    foreach row $spec_rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name in the specification"
}

# signoff outputs

proc sheet::markdown_table {file} {
    set header {}
    set rows {}
    foreach line [split [slurp $file] \n] {
        if {![string match |* [string trim $line]]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split [string trim $line] |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {$header eq ""} {
            set header $cells
        } elseif {![regexp {^[-|: ]+$} [string trim $line]]} {
            set row {}
            foreach key $header cell $cells {
                dict set row $key $cell
            }
            lappend rows $row
        }
    }
    if {$header eq ""} {
        error "$file holds no table"
    }
    return $rows
}

proc sheet::read_values {file} {
    set lines [split [string trim [slurp $file]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file does not start with row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$file: '$line' is not a row of five fields with a number"
        }
        lassign $fields name where value unit netlist
        dict lappend values $name [list $where $value $netlist]
    }
    return $values
}

proc sheet::read_pending {file} {
    set pending {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> id reason]} {
            error "$file: '$line' has no reason"
        }
        dict set pending $id [string trim $reason]
    }
    return $pending
}

proc sheet::report {dir} {
    return [json::json2dict [slurp [file join $dir report.json]]]
}

# conditions of a run, from signoff's where text or from a run folder name

proc sheet::parse_where {text} {
    set note ""
    regexp {^([^,]*),\s*(.*)$} $text -> text note
    set words [regexp -all -inline {\S+} $text]
    set where [dict create corner [lindex $words 0]]
    set rest [lrange $words 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set where $key $value
        } elseif {$word eq "sample" && [llength $rest] > 0} {
            set rest [lassign $rest number]
            dict set where sample $number
        } else {
            error "cannot read the conditions '$text'"
        }
    }
    if {$note ne ""} {
        dict set where note $note
    }
    return $where
}

interp alias {} sheet::parse_folder {} run::folder_conditions
interp alias {} sheet::number {} run::number

proc sheet::amperes {value} {
    set amperes [expr {abs([number $value])}]
    if {$amperes >= 1e-3} {
        return "[format %g [expr {$amperes * 1e3}]] mA"
    }
    return "[format %g [expr {$amperes * 1e6}]] uA"
}

proc sheet::corner_default {corner key} {
    variable corners
    if {![dict exists $corners $corner $key]} {
        error "the specification has no corner $corner with $key"
    }
    return [dict get $corners $corner $key]
}

proc sheet::supply {where} {
    if {[dict exists $where vdd]} {
        return [dict get $where vdd]
    }
    return [corner_default [dict get $where corner] vdd]
}

proc sheet::temperature {where} {
    if {[dict exists $where temp]} {
        return [dict get $where temp]
    }
    return [corner_default [dict get $where corner] temp]
}

# Testbenches that set their own supply are named without one.
proc sheet::where_text {where {own_supply 0}} {
    set words [list [dict get $where corner]]
    if {!$own_supply} {
        lappend words "[supply $where] V"
    }
    lappend words "[temperature $where] °C"
    foreach key [lsort [dict keys $where]] {
        set value [dict get $where $key]
        switch -- $key {
            corner - vdd - temp - note - folder {}
            iload {lappend words [amperes $value]}
            iheavy {lappend words "from [amperes $value]"}
            depth {lappend words "dip to [format %g [number $value]] V"}
            length {lappend words "held [format %g [expr {[number $value] * 1e6}]] us"}
            sample {lappend words "sample $value"}
            default {lappend words "$key $value"}
        }
    }
    if {[dict exists $where note]} {
        lappend words [dict get $where note]
    }
    return [join $words ", "]
}

proc sheet::sort_key {where} {
    variable corner_order
    set rank [lsearch -exact $corner_order [dict get $where corner]]
    set key [list [expr {$rank < 0 ? 99 : $rank}] [number [supply $where]] [number [temperature $where]]]
    foreach name {iload iheavy depth length sample} {
        lappend key [expr {[dict exists $where $name] ? [number [dict get $where $name]] : 0}]
    }
    return $key
}

proc sheet::compare_keys {left right} {
    foreach a $left b $right {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc sheet::sort_wheres {wheres} {
    return [lsort -command {apply {{a b} {
        sheet::compare_keys [sheet::sort_key $a] [sheet::sort_key $b]
    }}} $wheres]
}

# run folders and their logs

# Mismatch samples are left out of the tables, because the specification
# table gives their worst case.
proc sheet::runs {bench} {
    variable signoff_dir
    set folders [glob -nocomplain -types d [file join $signoff_dir spec $bench *]]
    set wheres {}
    foreach folder $folders {
        set where [parse_folder $folder]
        if {![dict exists $where sample]} {
            dict set where folder $folder
            lappend wheres $where
        }
    }
    if {$wheres eq ""} {
        error "no runs of $bench in [file join $signoff_dir spec $bench]"
    }
    return [sort_wheres $wheres]
}

proc sheet::log_values {folder name} {
    set found {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        foreach {- value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" [slurp $path]] {
            if {![string is double -strict $value] || $value != $value} {
                error "$folder printed $name = $value"
            }
            lappend found $value
        }
    }
    if {$found eq ""} {
        error "$folder printed no $name"
    }
    return $found
}

proc sheet::log_figure {folder name how} {
    set found [log_values $folder $name]
    switch -- $how {
        max {return [tcl::mathfunc::max {*}$found]}
        min {return [tcl::mathfunc::min {*}$found]}
        one {
            foreach value $found {
                if {$value != [lindex $found 0]} {
                    error "$folder printed $name as both [lindex $found 0] and $value"
                }
            }
            return [lindex $found 0]
        }
    }
    error "unknown reduction $how"
}

# Markdown

proc sheet::table {header rows} {
    set text "| [join $header " | "] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row of [llength $row] cells under [llength $header] headings: $row"
        }
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "an empty cell in the table under '[join $header {, }]': $row"
            }
        }
        append text "| [join $row " | "] |\n"
    }
    return [string trimright $text \n]
}

proc sheet::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc sheet::figure {value {digits 4}} {
    return [format %.${digits}g $value]
}

# columns are {heading figure reduction scale digits}
proc sheet::bench_table {bench columns {own_supply 0}} {
    set header {Corner}
    foreach column $columns {
        lappend header [lindex $column 0]
    }
    set rows {}
    foreach where [runs $bench] {
        set row [list [where_text $where $own_supply]]
        foreach column $columns {
            lassign $column heading name how scale digits
            set value [expr {[log_figure [dict get $where folder] $name $how] * $scale}]
            lappend row [figure $value $digits]
        }

        # Two rows of the specification can run the same conditions, for
        # example ss at its own -40 C and ss at the temperature ends.
        if {$row ni $rows} {
            lappend rows $row
        }
    }
    return "[table $header $rows]\n\n[from_run $bench]"
}

proc sheet::from_run {args} {
    variable signoff_name
    set folders {}
    foreach bench $args {
        lappend folders [file join $signoff_name spec $bench]
    }
    return "Figures from the whole run, run folders in [join $folders { and }]."
}

# specification table

proc sheet::row_status {config name stretch table_status} {
    variable pending
    set id "$config:spec:$name"
    if {[dict exists $pending $id]} {
        set reason [dict get $pending $id]
        regexp {^([^.]*(?:\.\d[^.]*)*)\.} $reason -> reason
        return "open: $reason"
    }
    if {[string match met* $table_status]} {
        set word met
    } elseif {[string match missed* $table_status]} {
        set word missed
    } else {
        error "row $name of $config is '$table_status', and signoff/pending does not list it"
    }
    if {$stretch} {
        return "stretch, $word"
    }
    return $word
}

proc sheet::spec_entries {config dir source} {
    set rows [toml_tables [file join $::root signoff $config.toml] spec]
    set table [markdown_table [file join $dir spec table.md]]
    set values [read_values [file join $dir spec values.csv]]
    if {[llength $table] != [llength $rows]} {
        error "[file join $dir spec table.md] has [llength $table] rows where signoff/$config.toml has [llength $rows]"
    }
    set entries {}
    foreach row $rows {
        set name [dict get $row name]
        set found {}
        foreach line $table {
            if {[dict get $line Row] eq [dict get $row about]} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            error "[file join $dir spec table.md] has [llength $found] rows for $name"
        }
        set line [lindex $found 0]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set status [row_status $config $name $stretch [dict get $line Status]]
        set unit [dict get $line Unit]
        if {[dict exists $values $name]} {
            if {[dict get $line Worst] eq ""} {
                error "$name has values in values.csv but no worst figure in table.md"
            }
            set worst "[dict get $line Worst] $unit"
            set own_supply [expr {[dict exists $row reason] && [string match "*own supply*" [dict get $row reason]]}]
            set where [where_text [parse_where [dict get $line Where]] $own_supply]
            if {$source eq "layout"} {
                foreach value [dict get $values $name] {
                    if {[lindex $value 2] ne "layout"} {
                        error "$name of $config has a value on the [lindex $value 2], not on the layout"
                    }
                }
            }
        } elseif {[string match open* $status]} {
            set worst "no figure"
            set where "not run"
        } else {
            error "[file join $dir spec values.csv] has no value of $name"
        }
        set origin [expr {$source eq "layout" ? "extracted core" : "extracted core with schematic bias, pass and divider"}]
        if {[string match model.* [dict get $row figure]]} {
            set origin "model against $origin"
        }
        lappend entries [dict create name $name about [dict get $row about] limit "[dict get $line Limit] $unit" \
            worst $worst where $where status $status source $origin unit $unit]
    }
    return $entries
}

# fields of the template

namespace eval fill {}

proc fill::run {} {
    variable ::sheet::signoff_dir
    variable ::sheet::core_dir
    set report [file join $signoff_dir report.json]
    set core_report [file join $core_dir report.json]
    set text "The whole run is `signoff run signoff/ldo.toml` on commit [run::commit], finished [run::finished $report], verdict [run::verdict $report]. "
    append text "The drawn core has its own configuration, `signoff run signoff/ldo_core.toml`, run in the same check and finished [run::finished $core_report], verdict [run::verdict $core_report]. "
    append text "Every figure below comes from one of these two runs, or from `make records` where a section says so. Only a verdict of SIGNOFF PASS is signed off."
    return $text
}

proc fill::spec_table {} {
    variable ::sheet::entries
    set rows {}
    foreach entry $entries {
        dict with entry {
            lappend rows [list "$about (`$name`)" $limit $worst $where $status $source]
        }
    }
    return [sheet::table {Row Limit Worst Where Status Source} $rows]
}

proc fill::open_items {} {
    variable ::sheet::pending
    set lines {}
    dict for {id reason} $pending {
        if {![string match *:spec:* $id]} {
            lappend lines "- `$id`: $reason"
        }
    }
    if {$lines eq ""} {
        return "signoff/pending lists no other open item."
    }
    return "signoff/pending also lists these open items, which are not rows of the specification:\n\n[join $lines \n]"
}

proc fill::entry {name} {
    variable ::sheet::entries
    foreach entry $entries {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no row $name in the specification table"
}

proc fill::row {name} {
    set entry [entry $name]
    set status [dict get $entry status]
    if {[string match open* $status]} {
        set status open
    }
    if {[regexp {^stretch, (\w+)$} $status -> word]} {
        set subject "`$name` (stretch goal) is $word"
    } else {
        set subject "`$name` is $status"
    }
    return "$subject with [dict get $entry worst] at [dict get $entry where] against the specification's limit of [dict get $entry limit]"
}

# rows of signoff/pending, with their reasons in full
proc fill::open_rows {args} {
    variable ::sheet::pending
    set lines {}
    foreach name $args {
        set entry [entry $name]
        set id "ldo:spec:$name"
        if {[dict exists $pending $id]} {
            set reason [string trimright [dict get $pending $id] .]
            set reason "[string toupper [string index $reason 0]][string range $reason 1 end]"
            lappend lines "- `$name`, the [dict get $entry about], is open with [dict get $entry worst] at [dict get $entry where] against the specification's limit of [dict get $entry limit]. $reason."
        } else {
            lappend lines "- [row $name]."
        }
    }
    return [join $lines \n]
}

proc fill::plot {png caption} {
    variable ::sheet::plots
    variable ::sheet::signoff_name
    if {![dict exists $plots $png]} {
        error "doc/plots/plots.txt lists no $png"
    }
    if {![file isfile [file join $::root doc plots $png]]} {
        error "doc/plots/$png is missing"
    }
    set groups {}
    foreach folder [dict get $plots $png] {
        dict lappend groups [file dirname $folder] [file tail $folder]
    }
    set parts {}
    dict for {bench tails} $groups {
        lappend parts "[file join $signoff_name $bench] ([join $tails {, }])"
    }
    return "!\[$caption\](plots/$png)\n\n*$caption. Whole run, run folders [join $parts {; }].*"
}

proc fill::regulation {} {
    return [sheet::bench_table regulation {
        {"Output error from 1.2 V (%)" error_pct one 1 3}
        {"Settled ripple (mV)" ripple_mv max 1 3}
        {"Boost peak (uA)" boost_peak_ua max 1 3}
    }]
}

proc fill::accuracy {} {
    variable ::sheet::values
    set groups {}
    foreach value [dict get $values output_accuracy] {
        lassign $value where figure
        set where [sheet::parse_where $where]
        set note [dict get $where note]
        dict unset where note
        dict lappend groups $where $figure
    }
    set rows {}
    foreach where [sheet::sort_wheres [dict keys $groups]] {
        set figures [dict get $groups $where]
        lappend rows [list [sheet::where_text $where] [sheet::figure [tcl::mathfunc::min {*}$figures] 5] \
            [sheet::figure [tcl::mathfunc::max {*}$figures] 5]]
    }
    return "[sheet::table {Corner "Mean - 3 sigma (V)" "Mean + 3 sigma (V)"} $rows]\n\nFigures from the whole run, row `output_accuracy` ($note at each corner) of [file join $::sheet::signoff_name spec values.csv]."
}

proc fill::line {} {
    return [sheet::bench_table line {{"Line regulation (mV/V)" line_mv_per_v max 1 3}} 1]
}

proc fill::iq {} {
    return [sheet::bench_table iq {
        {"Ground current (uA)" iq_ua one 1 4}
        {"Ripple, 150 to 200 us (mV)" ripple_mv max 1 3}
    }]
}

# runs above the ground-current limit, which the specification sets at tt only
proc fill::iq_ends {} {
    set limit [dict get [sheet::spec_row ground_current] max]
    set above {}
    foreach where [sheet::runs iq] {
        set current [sheet::log_figure [dict get $where folder] iq_ua one]
        if {$current > $limit} {
            lappend above "[sheet::figure $current 4] uA at [sheet::where_text $where]"
        }
    }
    if {$above eq ""} {
        return "Every run of the iq testbench draws at most $limit uA."
    }
    return "The ground current exceeds $limit uA at the ends of the range, with [sheet::join_words $above]. The specification states its limit at the typical corner only, so these runs are not judged."
}

proc fill::dropout {} {
    return [sheet::bench_table dropout {
        {"Output at 10 uA, corner supply (V)" vout_light_v one 1 5}
        {"Dropout at 5 mA (mV)" dropout_mv one 1 4}
    } 1]
}

# loop gain logs: ugf_hz comes before the "break N at load L" line of its run
proc sheet::loop_entries {folder} {
    set entries {}
    set ugf ""
    set current ""
    foreach line [split [slurp [file join $folder run.log]] \n] {
        if {[regexp {^\s*ugf_hz\s*=\s*(\S+)} $line -> value]} {
            set ugf $value
        } elseif {[regexp {^break (\d) at load (\S+)} $line -> break load]} {
            if {$current ne ""} {
                lappend entries $current
            }
            if {![string is double -strict $ugf]} {
                error "$folder: no unity-gain frequency for break $break at $load"
            }
            set current [dict create break $break load $load ugf_hz $ugf]
            set ugf ""
        } elseif {$current ne "" && [regexp {^\s*(pm_deg|dc_gain_db|gm_db)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "$folder: $key = $value for break [dict get $current break] at [dict get $current load]"
            }
            dict set current $key $value
        }
    }
    if {$current ne ""} {
        lappend entries $current
    }
    foreach entry $entries {
        if {![dict exists $entry pm_deg]} {
            error "$folder: no phase margin for break [dict get $entry break] at [dict get $entry load]"
        }
    }
    return $entries
}

proc sheet::loop_entry {entries break load} {
    foreach entry $entries {
        if {[dict get $entry break] == $break && [dict get $entry load] eq $load} {
            return $entry
        }
    }
    error "no loop gain for break $break at $load"
}

proc fill::loop {} {
    set rows {}
    foreach where [sheet::runs loopgain] {
        set entries [sheet::loop_entries [dict get $where folder]]
        foreach break {1 2} {
            set row [list [sheet::where_text $where] [lindex {- vfb/inn drive/pg} $break]]
            foreach load {10u 5m} {
                set entry [sheet::loop_entry $entries $break $load]
                lappend row [sheet::figure [dict get $entry pm_deg] 3] [sheet::figure [expr {[dict get $entry ugf_hz] / 1e3}] 3]
            }
            set least ""
            set margin ""
            foreach entry $entries {
                if {[dict get $entry break] != $break} {
                    continue
                }
                if {$least eq "" || [dict get $entry pm_deg] < [dict get $least pm_deg]} {
                    set least $entry
                }
                if {[dict exists $entry gm_db] && ($margin eq "" || [dict get $entry gm_db] < [dict get $margin gm_db])} {
                    set margin $entry
                }
            }
            lappend row "[sheet::figure [dict get $least pm_deg] 3] at [sheet::amperes [dict get $least load]]"
            if {$margin eq ""} {
                lappend row "phase stays above -180°"
            } else {
                lappend row "[sheet::figure [dict get $margin gm_db] 3] at [sheet::amperes [dict get $margin load]]"
            }
            lappend rows $row
        }
    }
    set header {Corner Break "PM at 10 uA (deg)" "UGF at 10 uA (kHz)" "PM at 5 mA (deg)" "UGF at 5 mA (kHz)" "Least PM, five loads (deg)" "Least gain margin (dB)"}
    return "[sheet::table $header $rows]\n\n[sheet::from_run loopgain]"
}

# unity-gain frequencies of one break over every run and load, in kHz
proc fill::crossover {break} {
    set frequencies {}
    foreach where [sheet::runs loopgain] {
        foreach entry [sheet::loop_entries [dict get $where folder]] {
            if {[dict get $entry break] == $break} {
                lappend frequencies [expr {[dict get $entry ugf_hz] / 1e3}]
            }
        }
    }
    return "[sheet::figure [tcl::mathfunc::min {*}$frequencies] 3] to [sheet::figure [tcl::mathfunc::max {*}$frequencies] 3] kHz"
}

proc fill::loadstep {} {
    return [sheet::bench_table loadstep {
        {"Undershoot, 50 uA to 3 mA (mV)" undershoot_mv one 1 4}
        {"Overshoot, 3 mA to 50 uA (mV)" overshoot_mv one 1 4}
        {"Boost peak (uA)" boost_peak_ua max 1 3}
    }]
}

proc fill::startup {} {
    return [sheet::bench_table startup {
        {"Highest output (V)" vout_peak_v one 1 4}
        {"Settling to 1% (us)" settle_us one 1 3}
        {"Reference current (uA)" iref_ua one 1 3}
        {"Start-up device (nA)" istart_na one 1 2}
    }]
}

# worst dip figures for each depth and hold time
proc fill::dip {} {
    variable ::sheet::values
    set worst {}
    foreach {name how} {dip_overshoot max dip_settling max} {
        if {![dict exists $values $name]} {
            error "values.csv has no value of $name"
        }
        foreach value [dict get $values $name] {
            lassign $value text figure
            set where [sheet::parse_where $text]
            set group [list [dict get $where depth] [dict get $where length]]
            if {![dict exists $worst $group $name] || $figure > [lindex [dict get $worst $group $name] 0]} {
                dict set worst $group $name [list $figure $where]
            }
        }
    }
    set rows {}
    foreach group [lsort -command {apply {{a b} {
        sheet::compare_keys [list [sheet::number [lindex $a 0]] [sheet::number [lindex $a 1]]] \
            [list [sheet::number [lindex $b 0]] [sheet::number [lindex $b 1]]]
    }}} [dict keys $worst]] {
        lassign $group depth length
        set row [list "[format %g [sheet::number $depth]] V" "[format %g [expr {[sheet::number $length] * 1e6}]] us"]
        foreach name {dip_overshoot dip_settling} {
            if {![dict exists $worst $group $name]} {
                error "no $name for a dip to $depth V held $length"
            }
            lassign [dict get $worst $group $name] figure where
            dict unset where depth
            dict unset where length
            lappend row [sheet::figure $figure 4] [sheet::where_text $where]
        }
        lappend rows $row
    }
    set header {"Dip to" "Held" "Highest output (V)" "Where" "Settling after the return (us)" "Where"}
    return "[sheet::table $header $rows]\n\nFigures from the whole run, rows `dip_overshoot` and `dip_settling` of [file join $::sheet::signoff_name spec values.csv], run folders in [file join $::sheet::signoff_name spec dip]."
}

proc fill::edges {} {
    return [sheet::bench_table edges {
        {"Highest output (V)" vout_max_v one 1 4}
        {"Lowest output (V)" vout_min_v one 1 4}
    } 1]
}

proc fill::release {} {
    return [sheet::bench_table release {
        {"Highest output (V)" vout_peak_v one 1 4}
        {"Lowest output after the peak (V)" vout_low_v one 1 4}
    }]
}

# records

proc sheet::read_record {file columns} {
    set lines [split [string trim [slurp $file]] \n]
    if {![regexp {^# (?:written by \S+ )?from (.+)$} [lindex $lines 0] -> source]} {
        error "$file does not name the runs it comes from on its first line"
    }
    set header [csv::split [lindex $lines 1]]
    foreach column $columns {
        if {[lsearch -exact $header $column] < 0} {
            error "$file has no column $column"
        }
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$file: '$line' does not have [llength $header] fields"
        }
        set row {}
        foreach key $header field $fields {
            dict set row $key $field
        }
        foreach column $columns {
            if {[dict get $row $column] eq ""} {
                error "$file: no $column in '$line'"
            }
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "$file holds no rows"
    }
    return [list $source $rows]
}

proc sheet::record_stamp {file} {
    return [clock format [file mtime $file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# columns are {heading column digits}
proc sheet::record_table {name columns} {
    variable records_name
    set file [file join $records_name $name.csv]
    set names {corner vdd_v temp_c run}
    foreach column $columns {
        lappend names [lindex $column 1]
    }
    lassign [read_record $file $names] source rows
    set header {Corner}
    foreach column $columns {
        lappend header [lindex $column 0]
    }
    set table {}
    set runs {}
    foreach row $rows {
        set where [dict create corner [dict get $row corner] vdd [dict get $row vdd_v] temp [dict get $row temp_c]]
        set line [list [where_text $where]]
        foreach column $columns {
            lassign $column heading key digits
            set value [dict get $row $key]
            if {![string is double -strict $value]} {
                error "$file: $key is '$value'"
            }
            lappend line [figure $value $digits]
        }
        lappend table $line
        lappend runs [file tail [dict get $row run]]
    }
    set bench [file dirname [dict get [lindex $rows 0] run]]
    return "[table $header $table]\n\nFrom `make records`, [file join $source $bench] ([join $runs {, }]), written to $file at [record_stamp $file]."
}

proc fill::psrr {} {
    return [sheet::record_table psrr {
        {"Output (V)" vout_op_v 5}
        {"Rejection at 1 kHz (dB)" psrr_1k_db 4}
        {"Rejection at 100 kHz (dB)" psrr_100k_db 3}
    }]
}

proc fill::zout {} {
    return [sheet::record_table zout {
        {"At 1 kHz (Ohm)" zout_1k_ohm 3}
        {"At 100 kHz (Ohm)" zout_100k_ohm 3}
        {"Peak, 10 Hz to 100 MHz (Ohm)" zout_peak_ohm 4}
    }]
}

proc fill::noise {} {
    return [sheet::record_table noise {
        {"Output (V)" vout_op_v 5}
        {"10 Hz to 100 kHz (uV rms)" noise_uv_rms 4}
        {"At 1 kHz (nV/rtHz)" noise_1k_nv_rthz 4}
    }]
}

# load-step train

proc sheet::train_data {} {
    variable train
    variable records_name
    if {[info exists train]} {
        return $train
    }
    set figures {from_a to_a undershoot_mv overshoot_mv settle_us}
    set transistors_file [file join $records_name train_tt_transistors.csv]
    set model_file [file join $records_name train_model.csv]
    lassign [read_record $transistors_file $figures] transistors_source transistors
    lassign [read_record $model_file [list corner vdd_v temp_c {*}$figures]] model_source model

    # Every transition is keyed by its loads, and the transistor undershoot that
    # model_train.tcl copied must be the one of train_tt_transistors.csv, or the
    # two records come from different runs.
    set sides {}
    foreach row $transistors {
        dict set sides transistors [list [dict get $row from_a] [dict get $row to_a]] $row
    }
    foreach row $model {
        dict set sides [dict get $row corner] [list [dict get $row from_a] [dict get $row to_a]] $row
    }
    dict for {side rows} $sides {
        if {[dict size $rows] != 30} {
            error "the train of $side holds [dict size $rows] transitions where 30 are expected"
        }
    }
    if {![dict exists $sides tt]} {
        error "$model_file holds no tt rows"
    }
    dict for {transition row} [dict get $sides tt] {
        if {![dict exists $sides transistors $transition]} {
            error "$transistors_file has no transition [join $transition { to }]"
        }
        set measured [dict get $sides transistors $transition undershoot_mv]
        foreach column {transistor_undershoot_mv undershoot_error_pct} {
            if {![string is double -strict [dict get $row $column]]} {
                error "$model_file: no $column for the tt transition [join $transition { to }]"
            }
        }
        if {abs([dict get $row transistor_undershoot_mv] - $measured) > 1e-3 * abs($measured) + 1e-3} {
            error "$model_file has a transistor undershoot of [dict get $row transistor_undershoot_mv] mV for [join $transition { to }], and $transistors_file has $measured mV"
        }
    }
    set train [dict create sides $sides transistors_source $transistors_source model_source $model_source \
        order [lmap row $transistors {list [dict get $row from_a] [dict get $row to_a]}] \
        transistors_file $transistors_file model_file $model_file]
    return $train
}

proc sheet::transition_text {transition} {
    lassign $transition from to
    return "[amperes $from] to [amperes $to]"
}

proc fill::train_transitions {} {
    set train [sheet::train_data]
    set rows {}
    foreach transition [dict get $train order] {
        set measured [dict get $train sides transistors $transition]
        set model [dict get $train sides tt $transition]
        lappend rows [list [sheet::amperes [lindex $transition 0]] [sheet::amperes [lindex $transition 1]] \
            [sheet::figure [dict get $measured undershoot_mv] 4] [sheet::figure [dict get $model undershoot_mv] 4] \
            [sheet::figure [dict get $model undershoot_error_pct] 3] \
            [sheet::figure [dict get $measured overshoot_mv] 4] [sheet::figure [dict get $model overshoot_mv] 4] \
            [sheet::figure [dict get $measured settle_us] 3] [sheet::figure [dict get $model settle_us] 3]]
    }
    set header {From To "Undershoot, transistors (mV)" "Undershoot, model (mV)" "Model error (%)"
        "Overshoot, transistors (mV)" "Overshoot, model (mV)" "Settling, transistors (us)" "Settling, model (us)"}
    return "[sheet::table $header $rows]\n\n[train_from]"
}

proc fill::train_from {} {
    set train [sheet::train_data]
    set transistors [dict get $train transistors_file]
    set model [dict get $train model_file]
    if {![regexp {^(\S+)/model and (\S+)/train_tt$} [dict get $train model_source] -> base]} {
        error "$model does not name its model and train_tt folders"
    }
    return "From `make records`. The transistor train is the run [dict get $train transistors_source], written to $transistors at [sheet::record_stamp $transistors]. The model train was run by scripts/model_train.tcl in [file join $base model_train] with the model cards of [file join $base model], written to $model at [sheet::record_stamp $model]."
}

proc fill::train_summary {} {
    set train [sheet::train_data]
    set rows {}
    foreach side [concat transistors [lsearch -all -inline -not -exact [dict keys [dict get $train sides]] transistors]] {
        set transitions [dict get $train sides $side]
        if {$side eq "transistors"} {
            set label "transistors, tt"
        } else {
            set first [lindex [dict values $transitions] 0]
            set where [dict create corner $side vdd [dict get $first vdd_v] temp [dict get $first temp_c]]
            set label "model, [sheet::where_text $where]"
        }
        set row [list $label]
        foreach column {undershoot_mv overshoot_mv settle_us} digits {4 4 3} {
            set worst ""
            dict for {transition figures} $transitions {
                if {$worst eq "" || [dict get $figures $column] > [lindex $worst 0]} {
                    set worst [list [dict get $figures $column] $transition]
                }
            }
            lappend row "[sheet::figure [lindex $worst 0] $digits], [sheet::transition_text [lindex $worst 1]]"
        }
        lappend rows $row
    }
    return [sheet::table {Source "Worst undershoot (mV)" "Worst overshoot (mV)" "Longest settling (us)"} $rows]
}

# transitions beyond the limits of the rows that judge single steps
proc fill::train_misses {} {
    variable ::sheet::nominal_v
    set train [sheet::train_data]
    set undershoot_limit [dict get [sheet::spec_row undershoot] max]
    set overshoot_limit [expr {round(1e3 * ([dict get [sheet::spec_row release_overshoot] max] - $nominal_v))}]
    set error_limit [dict get [sheet::spec_row model_agreement] max]

    set rows {}
    dict for {side transitions} [dict get $train sides] {
        set label [expr {$side eq "transistors" ? "transistors, tt" : "model, $side"}]
        set checks [list undershoot_mv "undershoot, at most $undershoot_limit mV" $undershoot_limit " mV" \
            overshoot_mv "overshoot, at most $overshoot_limit mV" $overshoot_limit " mV"]
        if {$side eq "tt"} {
            lappend checks undershoot_error_pct "model error, at most $error_limit%" $error_limit %
        }
        foreach {column about limit unit} $checks {
            set missed {}
            foreach transition [dict get $train order] {
                set value [dict get $transitions $transition $column]
                if {$value > $limit} {
                    lappend missed "[sheet::transition_text $transition] ([sheet::figure $value 4]$unit)"
                }
            }
            if {$missed ne ""} {
                lappend rows [list $label $about [llength $missed] [join $missed {, }]]
            }
        }
    }
    if {$rows eq ""} {
        return "No transition misses these limits."
    }
    return "These transitions miss them:\n\n[sheet::table {Source Limit Transitions Which} $rows]"
}

proc fill::train_limits {} {
    variable ::sheet::nominal_v
    set undershoot_limit [dict get [sheet::spec_row undershoot] max]
    set peak_limit [dict get [sheet::spec_row release_overshoot] max]
    set error_limit [dict get [sheet::spec_row model_agreement] max]
    return "an undershoot of at most $undershoot_limit mV (`undershoot`), an overshoot of at most [expr {round(1e3 * ($peak_limit - $nominal_v))}] mV, which keeps a $nominal_v V output below the $peak_limit V of `release_overshoot`, and a model undershoot within $error_limit% of the transistors (`model_agreement`)"
}

# behavioural model

proc sheet::model_runs {} {
    variable model_runs
    variable blocks
    if {[info exists model_runs]} {
        return $model_runs
    }
    set expected [lsort [concat {*}[dict values $blocks]]]
    set model_runs {}
    foreach where [runs model] {
        set folder [dict get $where folder]
        set parameters {}
        foreach {- name value} [regexp -all -inline -line {^parameter\s+(\w+)\s+(\S+)\s*$} [slurp [file join $folder command.log]]] {
            if {![string is double -strict $value]} {
                error "[file join $folder command.log]: parameter $name is $value"
            }
            dict set parameters $name $value
        }
        set missing [lmap name $expected {expr {[dict exists $parameters $name] ? [continue] : $name}}]
        set unknown [lmap name [dict keys $parameters] {expr {$name in $expected ? [continue] : $name}}]
        if {$missing ne "" || $unknown ne ""} {
            error "[file join $folder command.log] lacks the parameters {$missing} and has the unknown parameters {$unknown}"
        }
        set figures [dict create parameters $parameters]
        foreach name {model_undershoot_mv transistor_undershoot_mv undershoot_error_pct} {
            dict set figures $name [log_figure $folder $name one]
        }
        lappend model_runs [list $where $figures]
    }
    return $model_runs
}

proc fill::model_parameters {} {
    variable ::sheet::blocks
    set runs [sheet::model_runs]
    set header {Parameter "Block run"}
    foreach run $runs {
        lappend header [sheet::where_text [lindex $run 0]]
    }
    set rows {}
    dict for {block names} $blocks {
        foreach name $names {
            set row [list `$name` $block]
            foreach run $runs {
                lappend row [sheet::figure [dict get [lindex $run 1] parameters $name] 5]
            }
            lappend rows $row
        }
    }
    set folders [lmap run $runs {file tail [dict get [lindex $run 0] folder]}]
    return "[sheet::table $header $rows]\n\nFrom the whole run, the parameter lines of command.log in [file join $::sheet::signoff_name spec model] ([join $folders {, }])."
}

proc fill::model_blocks {} {
    variable ::sheet::block_about
    variable ::sheet::blocks
    set rows {}
    dict for {block about} $block_about {
        lappend rows [list $block.sp $about [llength [dict get $blocks $block]]]
    }
    return [sheet::table {"Block run" "What it simulates" "Parameters"} $rows]
}

proc fill::model_undershoot {} {
    set limit [dict get [sheet::spec_row model_agreement] max]
    set rows {}
    foreach run [sheet::model_runs] {
        lassign $run where figures
        set error [dict get $figures undershoot_error_pct]
        lappend rows [list [sheet::where_text $where] [sheet::figure [dict get $figures transistor_undershoot_mv] 4] \
            [sheet::figure [dict get $figures model_undershoot_mv] 4] [sheet::figure $error 3] \
            [expr {$error <= $limit ? "met" : "missed"}]]
    }
    set header [list Corner "Transistors (mV)" "Model (mV)" "Error (%)" "Against $limit%"]
    return "[sheet::table $header $rows]\n\n[sheet::from_run model]"
}

# drawn core

proc fill::core {} {
    variable ::sheet::core_dir
    set report [sheet::report $core_dir]
    foreach figure {ldo_core.area_um2 ldo_core.wiring_fF} {
        if {![dict exists $report figures $figure]} {
            error "[file join $core_dir report.json] has no figure $figure"
        }
    }
    set rows {}
    foreach check {drc lvs pex} {
        if {![dict exists $report checks $check]} {
            error "[file join $core_dir report.json] has no $check check"
        }
        set items [dict get $report checks $check items]
        if {$items eq ""} {
            error "the $check check of [file join $core_dir report.json] has no items"
        }
        foreach item $items {
            lappend rows [list [string toupper $check] [dict get $item status] [dict get $item text]]
        }
        foreach note [dict get $report checks $check notes] {
            lappend rows [list [string toupper $check] note $note]
        }
    }
    set area [dict get $report figures ldo_core.area_um2]
    set wiring [dict get $report figures ldo_core.wiring_fF]
    set text "The drawn core covers [format %.0f $area] um², and its extracted wiring adds [format %.2f [expr {$wiring / 1e3}]] pF. `signoff run signoff/ldo_core.toml` finished [run::finished [file join $core_dir report.json]] with verdict [run::verdict [file join $core_dir report.json]], and its layout checks gave these results.\n\n"
    append text [sheet::table {Check Status Result} $rows]
    return $text
}

# template

proc sheet::expand {text} {
    set result ""
    while {[regexp -indices {\{\{([^{}]+)\}\}} $text whole inner]} {
        append result [string range $text 0 [lindex $whole 0]-1]
        set words [string range $text {*}$inner]
        set command ::fill::[lindex $words 0]
        if {[info commands $command] eq ""} {
            error "the template names an unknown field [lindex $words 0]"
        }
        append result [$command {*}[lrange $words 1 end]]
        set text [string range $text [lindex $whole 1]+1 end]
    }
    return "$result$text"
}

proc sheet::main {arguments} {
    variable signoff_name
    variable signoff_dir
    variable core_dir
    variable records_name
    variable pending
    variable corners
    variable spec_rows
    variable entries
    variable core_entries
    variable values
    variable plots

    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl SIGNOFF_DIR RECORDS_DIR OUTPUT"
        exit 2
    }
    lassign $arguments signoff_name records_name output
    set signoff_dir [file normalize $signoff_name]
    set core_dir [file join [file dirname $signoff_dir] ldo_core]
    set template [file join $::root doc datasheet.in]

    set pending [read_pending [file join $::root signoff pending]]
    set corners {}
    foreach corner [toml_tables [file join $::root signoff ldo.toml] corner] {
        dict set corners [dict get $corner name] $corner
    }
    set spec_rows [toml_tables [file join $::root signoff ldo.toml] spec]
    set values [read_values [file join $signoff_dir spec values.csv]]

    # ldo_core must be drawn in every row of the regulator
    set drawn 0
    foreach cell [toml_tables [file join $::root signoff ldo.toml] cell] {
        if {[dict get $cell name] eq "ldo_core" && [dict exists $cell layout]} {
            set drawn 1
        }
    }
    if {!$drawn} {
        error "signoff/ldo.toml does not take ldo_core from its layout"
    }
    set entries [spec_entries ldo $signoff_dir schematic]
    set core_entries [spec_entries ldo_core $core_dir layout]
    lappend entries {*}$core_entries

    # plots must come from the same run folder
    set listing [split [string trim [slurp [file join $::root doc plots plots.txt]]] \n]
    if {![regexp {^written by scripts/plots.tcl from (.+)$} [lindex $listing 0] -> plotted]} {
        error "doc/plots/plots.txt does not name its run folder"
    }
    if {[file normalize $plotted] ne $signoff_dir} {
        error "doc/plots comes from $plotted, not from $signoff_name; run scripts/plots.tcl again"
    }
    set plots {}
    foreach line [lrange $listing 1 end] {
        dict set plots [lindex $line 0] [lrange $line 1 end]
    }

    set inputs [list $signoff_name [file join [file dirname $signoff_name] ldo_core] $records_name \
        doc/plots/plots.txt doc/datasheet.in signoff/ldo.toml signoff/ldo_core.toml signoff/pending]
    set text "<!-- written by scripts/datasheet.tcl from [join $inputs {, }]; do not edit by hand, run make datasheet -->\n"
    append text [expand [slurp $template]]

    set temporary $output.part
    set channel [open $temporary w]
    puts -nonewline $channel "[string trimright $text \n]\n"
    close $channel
    file rename -force $temporary $output
}

if {[catch {sheet::main $argv} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
