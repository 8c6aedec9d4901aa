set root [file normalize [file join [file dirname [info script]] ..]]

source [file join $root scripts run_info.tcl]
interp alias {} slurp {} run::slurp

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# train.csv rows keyed by transition
proc transitions {path} {
    set rows [dict create]
    foreach fields [run::train_rows $path] {
        dict set rows [lrange $fields 0 1] [lrange $fields 2 4]
    }
    if {[dict size $rows] != 30} {
        error "$path holds [dict size $rows] transitions where 30 are expected"
    }
    return $rows
}

proc main {folder} {
    global root
    set records [file normalize $folder]
    set lines [list "# written by scripts/model_train.tcl from $folder/model and $folder/train_tt"]
    lappend lines "corner,vdd_v,temp_c,from_a,to_a,undershoot_mv,overshoot_mv,settle_us,transistor_undershoot_mv,undershoot_error_pct"
    set transistors [transitions [lindex [glob [file join $records train_tt spec train * train.csv]] 0]]

    foreach corner {tt ss ff} {
        set bench [file join $records model spec model $corner]
        set header [slurp [file join $bench header.spice]]
        if {![regexp -line {^\.param vdd=(\S+)} $header -> vdd] || ![regexp -line {^\.temp (\S+)} $header -> temp]} {
            error "[file join $bench header.spice] names no supply or temperature"
        }

        set run [file join $records model_train $corner]
        file delete -force $run
        file mkdir $run
        file copy [file join $bench ldo.osdi] [file join $bench .spiceinit] $run
        spill [file join $run train.sp] [string map [list @header [file join $bench header.spice] \
                @card [file join $bench model_card.spice] @bench [file join $root bench] @vdd $vdd] {model load-step train
.include @header
.include @bench/fixture.spice
.include @bench/train_load.spice
.include @card
vin vin 0 dc @vdd
xvref vref 0 bench_vref
xcload vout 0 bench_cload
vload vout load dc 0
ndut vin vref vout 0 ldo_model
.tran 0.1u {train_stop} 0 20n
.control
pre_osdi ldo.osdi
save v(vout) i(vload)
run
set wr_singlescale
set wr_vecnames
wrdata train.dat v(vout) i(vload)
.endc
.end
}]
        if {[catch {exec sh -c "cd '$run' && ngspice -b train.sp > run.log 2>&1"}]} {
            error "ngspice failed on the model train at $corner, see $run/run.log"
        }
        if {[regexp -line {^Error.*$} [slurp [file join $run run.log]] line]} {
            error "ngspice reported '$line' on the model train at $corner"
        }
        if {[catch {exec env SIGNOFF_DIR=$run tclsh [file join $root bench post train.tcl] > [file join $run post.log] 2>@1}]} {
            error "the train post script failed at $corner, see $run/post.log"
        }

        dict for {transition figures} [transitions [file join $run train.csv]] {
            set compared ","
            if {$corner eq "tt"} {
                set measured [lindex [dict get $transistors $transition] 0]
                set error [expr {100.0 * abs([lindex $figures 0] - $measured) / $measured}]
                set compared [format "%.4g,%.3g" $measured $error]
            }
            lappend lines [join [list $corner $vdd $temp {*}$transition {*}$figures $compared] ,]
        }
    }
    spill [file join $records train_model.csv] "[join $lines \n]\n"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/model_train.tcl RECORDS_FOLDER"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "model train: $message"
    exit 1
}
