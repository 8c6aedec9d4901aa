set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts fit.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# loads of the step
set light 50e-6
set heavy 3e-3

# ngspice runs

proc write_file {name text} {
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

proc deck {name title body} {
    global dir env
    write_file [file join $dir $name.sp] "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body\n.end\n"
}

proc simulate {name} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $name.sp, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR)[: ].*$} $text line]} {
        error "ngspice reported an error in $name.sp: $line"
    }
    if {[string match "*simulation(s) aborted*" $text]} {
        error "ngspice aborted a simulation in $name.sp, see $log"
    }
    return $text
}

# "name = value" lines that a deck echoed
proc values {text names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "no value of $name in the ngspice log"
        }
        dict set result $name $value
    }
    return $result
}

proc read_table {name} {
    global dir
    set channel [open [file join $dir $name] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$name: a line of [llength $fields] fields under [llength $names] names"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$name: '$field' is not a number"
            }
            dict lappend data $name $field
        }
    }
    if {[llength [dict get $data [lindex $names 0]]] < 2} {
        error "$name holds fewer than two rows"
    }
    return $data
}

proc main {} {
    global dir vdd temp kit root light heavy

    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]

    # kit and model
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi [file join $kit $module.osdi]\n"
    }
    write_file [file join $dir .spiceinit] $init
    if {[catch {exec openvaf [file join $root model ldo.va] -o [file join $dir ldo.osdi] 2>@1} message]} {
        error "openvaf failed on model/ldo.va: $message"
    }

    # pass device and divider
    deck pass "pass device and divider" [string map [list @vdd $vdd @start [expr {$vdd - 0.3}] @stop 0] {
vin vin 0 dc @vdd
vpg pg 0 dc {@vdd - 0.6}
vout vout 0 dc 1.2
xpass vin pg vout ldo_pass
vdivider tap 0 dc 1.2
xdivider tap fb 0 ldo_div
.control
op
let divider_a = -i(vdivider)
let divider_ratio = v(fb) / 1.2
echo "divider_a = $&divider_a"
echo "divider_ratio = $&divider_ratio"
dc vpg @start @stop -0.002
let pass_a = i(vout)
let vsg = @vdd - v(pg)
set wr_singlescale
set wr_vecnames
wrdata pass.dat pass_a vsg
.endc
}]
    set text [simulate pass]
    set divider [values $text {divider_a divider_ratio}]
    set table [read_table pass.dat]
    set vsg [measure::column $table vsg]
    set current [measure::column $table pass_a]
    set vsg_light [where $vsg $current $light]
    set vsg_heavy [where $vsg $current $heavy]
    set points {}
    foreach level [list $light 600e-6 5e-3] {
        lappend points [list [where $vsg $current $level] $level]
    }
    lassign [fit_ekv $points $ut [expr {$vdd - 1.2}]] pass_vt pass_slope pass_spec

    # pass capacitances between the two gate voltages
    set body [string map [list @vdd $vdd @vpg [expr {$vdd - $vsg_light}]] {
vin vin 0 dc @vdd
vpg pg 0 dc @vpg
vout vout 0 dc 1.2
xpass vin pg vout ldo_pass
.control
}]
    foreach vsg [list $vsg_light $vsg_heavy] {
        append body [string map [list @vpg [expr {$vdd - $vsg}]] {
alter vpg dc = @vpg
alter vout acmag = 1
alter vpg acmag = 0
ac lin 1 100k 100k
let out_f = -imag(i(vout)) / (2 * pi * 100k)
let out_s = -real(i(vout))
echo "out_f = $&out_f"
echo "out_s = $&out_s"
alter vout acmag = 0
alter vpg acmag = 1
ac lin 1 100k 100k
let pg_f = -imag(i(vpg)) / (2 * pi * 100k)
echo "pg_f = $&pg_f"
}]
    }
    deck pass_ac "pass device capacitances" "$body.endc\n"
    set text [simulate pass_ac]
    set out_f 0
    set pg_f 0
    foreach {- value} [regexp -all -line -inline {^out_f = (\S+)} $text] { set out_f [expr {$out_f + $value / 2}] }
    foreach {- value} [regexp -all -line -inline {^pg_f = (\S+)} $text] { set pg_f [expr {$pg_f + $value / 2}] }
    set out_s [lmap {- value} [regexp -all -line -inline {^out_s = (\S+)} $text] { set value }]
    if {[llength $out_s] != 2} {
        error "the pass capacitance run printed [llength $out_s] output conductances where 2 are expected"
    }

    # core at rest, output and pass gate held
    set vpg_light [expr {$vdd - $vsg_light}]
    set core_fixture [string map [list @vdd $vdd @vpg $vpg_light @fixture [file join $root bench fixture.spice]] {
.include @fixture
vin vin 0 dc @vdd
xvref vref 0 bench_vref
xbias vin vref 0 ibias run ldo_bias
xcore vin 0 ibias vref inn vout vout pg pg run ldo_core
vout vout 0 dc 1.2
vpg pg 0 dc @vpg
vinn inn 0 dc 1.0
}]
    deck core "core at rest" [string cat $core_fixture {
in1 0 xcore.n1 dc 0
ind 0 xcore.nd dc 0
isense 0 xcore.sense dc 0
.control
* operating point from a power-up transient, as in the loop-gain bench
optran 0 0 0 100n 200u 0
op
let n1_vsg = v(vin) - v(xcore.n1)
let nd_vsg = v(vin) - v(xcore.nd)
echo "n1_vsg = $&n1_vsg"
echo "nd_vsg = $&nd_vsg"

* n1 admittance: output resistance, shunt and capacitance
alter in1 acmag = 1
ac lin 3 10 1k
let y = 1 / v(xcore.n1)
let amp_ohm = 1 / real(y[0])
let low_f = imag(y[0]) / (2 * pi * 10)
echo "amp_ohm = $&amp_ohm"
echo "low_f = $&low_f"
ac lin 3 1meg 10meg
let y = 1 / v(xcore.n1)
let shunt_s = real(y[0])
echo "shunt_s = $&shunt_s"
ac lin 3 100meg 200meg
let y = 1 / v(xcore.n1)
let amp_f = imag(y[0]) / (2 * pi * 100meg)
echo "amp_f = $&amp_f"
alter in1 acmag = 0

* nd admittance: mirror diode and rz
alter ind acmag = 1
ac lin 3 10 20
let y = 1 / v(xcore.nd)
let mirror_gm_s = real(y[0])
echo "mirror_gm_s = $&mirror_gm_s"
ac lin 3 30meg 60meg
let y = 1 / v(xcore.nd)
let nd_high_s = real(y[0])
echo "nd_high_s = $&nd_high_s"
ac lin 3 300meg 600meg
let y = 1 / v(xcore.nd)
let nd_f = imag(y[0]) / (2 * pi * 300meg)
echo "nd_f = $&nd_f"
alter ind acmag = 0

* boost diode node
alter isense acmag = 1
ac lin 3 1meg 2meg
let y = 1 / v(xcore.sense)
let sense_f = imag(y[0]) / (2 * pi * 1meg)
echo "sense_f = $&sense_f"
alter isense acmag = 0

* amplifier gain and dominant pole, error at inn
alter vinn acmag = 1
ac dec 20 10 10meg
let gain = -v(xcore.n1)
let gain_db = db(gain)
let amp_gain = mag(gain[0])
echo "amp_gain = $&amp_gain"
let edge = gain_db[0] - 3
meas ac amp_pole_hz when gain_db=$&edge fall=1
echo "amp_pole_hz = $&amp_pole_hz"
alter vinn acmag = 0

* cm and cc from the output
alter vout acmag = 1
ac lin 3 100meg 200meg
let cm_f = -imag(i(vout)[0]) / (2 * pi * 100meg)
echo "cm_f = $&cm_f"
ac lin 3 2k 4k
let both_f = -imag(i(vout)[0]) / (2 * pi * 2k)
echo "both_f = $&both_f"
.endc
}]
    set text [simulate core]
    set core [values $text {n1_vsg nd_vsg amp_ohm low_f shunt_s amp_f mirror_gm_s nd_high_s nd_f sense_f amp_gain amp_pole_hz cm_f both_f}]
    dict with core {}
    set shunt_ohm [expr {1.0 / ($shunt_s - 1.0 / $amp_ohm)}]
    set shunt_f [expr {$low_f - $amp_f}]
    set rz_ohm [expr {1.0 / ($nd_high_s - $mirror_gm_s)}]
    set cc_f [expr {$both_f - $cm_f}]
    set pair_gm_s [expr {$amp_gain / $amp_ohm}]

    # stage 2 and boost against n1, and the pair at full imbalance
    deck force "stage 2 and boost against n1" [string cat $core_fixture [string map [list @vdd $vdd @rest [expr {$vdd - $n1_vsg}]] {
vn1 force 0 dc @rest pwl(0 @rest 10u @rest 410u @vdd 420u @vdd 820u {@vdd - 1.4})
rn1 force xcore.n1 1
.control
optran 0 0 0 100n 200u 0
op
let rest_a = -i(vn1)
echo "rest_a = $&rest_a"
alter vinn dc = 0.5
op
let full_a = -i(vn1)
echo "full_a = $&full_a"
alter vinn dc = 1.0
tran 0.5u 820u
let pg_a = -i(vpg)
let n1_a = -i(vn1)
let sensor_v = v(xcore.n1) - v(xcore.nd)
let n1_vsg = v(vin) - v(force)
let sense_v = v(xcore.sense)
set wr_singlescale
set wr_vecnames
wrdata force.dat pg_a n1_a sensor_v n1_vsg sense_v
.endc
}]]
    set text [simulate force]
    set pair [values $text {rest_a full_a}]
    set pair_max_a [expr {abs([dict get $pair full_a] - [dict get $pair rest_a])}]
    set table [read_table force.dat]
    set time [measure::column $table time]
    set pg_a [measure::column $table pg_a]
    set n1_a [measure::column $table n1_a]
    set sensor_v [measure::column $table sensor_v]
    set n1_vsg_sweep [measure::column $table n1_vsg]
    set sense_v [measure::column $table sense_v]

    # sink where stage 2 and the boost are both off, the flattest part of the rise
    set flattest 1e9
    set previous_t 0
    set previous_pg 0
    foreach t $time pg $pg_a n1 $n1_a {
        if {$t > 10e-6 && $t <= 410e-6 && $t > $previous_t} {
            set slope [expr {abs($pg - $previous_pg) / ($t - $previous_t)}]
            if {$slope < $flattest} {
                set flattest $slope
                set sink $pg
                set n1_leak $n1
            }
        }
        set previous_t $t
        set previous_pg $pg
    }
    set up_pg {}
    set up_n1 {}
    set up_sensor {}
    set up_sense {}
    set down_vsg {}
    set down_a {}
    foreach t $time pg $pg_a n1 $n1_a sensor $sensor_v vsg $n1_vsg_sweep sense $sense_v {
        if {$t >= 10e-6 && $t <= 410e-6} {
            lappend up_pg [expr {$pg - $sink}]
            lappend up_n1 [expr {$n1 - $n1_leak}]
            lappend up_sensor $sensor
            lappend up_sense $sense
        }
        if {$t >= 420e-6} {
            lappend down_vsg $vsg
            lappend down_a [expr {$sink - $pg}]
        }
    }

    # sensor current out of n1, and the boost against the diode voltage
    set boost_max_a [lindex $up_pg end]
    set sensor_max [lindex $up_n1 end]
    set points {}
    foreach share {0.05 0.3 0.9} {
        set level [expr {$share * $sensor_max}]
        lappend points [list [where $up_sensor $up_n1 $level] $level]
    }
    lassign [fit_ekv $points $ut] sensor_vt sensor_slope sensor_spec
    set points {}
    foreach share {0.05 0.3 0.9} {
        set level [expr {$share * $boost_max_a}]
        lappend points [list [where $up_sense $up_pg $level] $level]
    }
    lassign [fit_ekv $points $ut] boost_vt boost_slope boost_spec
    set boost_gain [expr {0.5 * $boost_max_a / [value_at $up_pg $up_n1 [expr {0.5 * $boost_max_a}]]}]
    set points {}
    foreach level [list [expr {0.2 * $sink}] $sink [expr {10 * $sink}]] {
        lappend points [list [where $down_vsg $down_a $level] $level]
    }
    lassign [fit_ekv $points $ut] stage2_vt stage2_slope stage2_spec

    set parameters [dict create \
        divider_ratio [dict get $divider divider_ratio] \
        divider_ohm [expr {1.2 / [dict get $divider divider_a]}] \
        pair_gm_s $pair_gm_s pair_max_a $pair_max_a \
        mirror_gm_s $mirror_gm_s mirror_vsg_v $nd_vsg nd_f $nd_f \
        amp_ohm $amp_ohm amp_vsg_v $n1_vsg amp_f $amp_f \
        shunt_ohm $shunt_ohm shunt_f $shunt_f \
        cc_f $cc_f rz_ohm $rz_ohm cm_f $cm_f \
        stage2_sink_a $sink stage2_vt_v $stage2_vt stage2_slope $stage2_slope stage2_spec_a $stage2_spec \
        sensor_vt_v $sensor_vt sensor_slope $sensor_slope sensor_spec_a $sensor_spec sense_f $sense_f \
        boost_vt_v $boost_vt boost_slope $boost_slope boost_spec_a $boost_spec boost_max_a $boost_max_a boost_gain $boost_gain \
        pass_vt_v $pass_vt pass_slope $pass_slope pass_spec_a $pass_spec pg_f $pg_f out_f $out_f]
    set card ".model ldo_model ldo"
    dict for {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    write_file [file join $dir model_card.spice] "$card\n"

    # the same load step on the model and on the transistors
    set stimulus [string map [list @vdd $vdd @light $light @heavy $heavy @fixture [file join $root bench fixture.spice]] {
.include @fixture
vin vin 0 pwl(0 0 10u @vdd)
xvref vref 0 bench_vref
xcload vout 0 bench_cload
vload vout load dc 0
iload load 0 pwl(0 0 80u 0 81u @light 110u @light 111u @heavy 140u @heavy 141u @light 170u @light)
}]
    deck model_step "model on the load step" [string cat $stimulus [string map [list @card [file join $dir model_card.spice] @vdd $vdd] {
.include @card
vmodel_supply model_supply 0 dc @vdd
ndut model_supply vref vout 0 ldo_model
.tran 0.1u 170u 0 20n
.control
pre_osdi ldo.osdi
run
set wr_singlescale
set wr_vecnames
wrdata model_step_model.dat v(vout) i(vload)
.endc
}]]
    simulate model_step

    set top ""
    foreach file {ldo_loop.spice ldo.spice} {
        set channel [open [file join $root spice $file] r]
        foreach line [split [read $channel] \n] {
            if {![string match -nocase ".include*" $line]} {
                append top "$line\n"
            }
        }
        close $channel
    }
    deck transistor_step "transistors on the load step" [string cat $stimulus $top {
xdut vin vref vout 0 ldo
.tran 0.1u 170u 0 20n
.control
save v(vout) i(vload)
run
set wr_singlescale
set wr_vecnames
wrdata model_step_transistors.dat v(vout) i(vload)
.endc
}]
    simulate transistor_step

    set undershoot [dict create]
    foreach side {model transistors} {
        set table [read_table model_step_$side.dat]
        set step_time($side) [measure::column $table time]
        set vout($side) [measure::column $table v(vout)]
        set load($side) [measure::orient [measure::column $table i(vload)]]
        dict set undershoot $side [expr {1e3 * [measure::undershoot $step_time($side) $vout($side) $load($side)]}]
    }
    set model_mv [dict get $undershoot model]
    set transistors_mv [dict get $undershoot transistors]

    # both waveforms on one grid for the datasheet
    set lines "time vout_model vout_transistors iload\n"
    foreach t $step_time(transistors) v $vout(transistors) i $load(transistors) {
        if {$t < 100e-6} continue
        append lines [format "%.6e %.6e %.6e %.6e\n" $t [value_at $step_time(model) $vout(model) $t] $v $i]
    }
    write_file [file join $dir model_step.dat] $lines

    foreach name [lsort [dict keys $parameters]] {
        puts [format "parameter %-16s %.5g" $name [dict get $parameters $name]]
    }
    puts [format "amplifier gain %.1f dB, dominant pole %.4g Hz" [expr {20 * log10($amp_gain)}] $amp_pole_hz]
    puts [format "pass gate at %g A: %.4f V below vin, at %g A: %.4f V" $light $vsg_light $heavy $vsg_heavy]
    puts [format "boost slew current %.3g A, stage 2 slew current %.3g A down and %.3g A up (n1 1.4 V below vin)" \
        $boost_max_a $sink [lindex $down_a end]]
    foreach current [list $light $heavy] conductance $out_s {
        set pole [expr {($current / 1.2 + $conductance) / (2 * 3.14159265 * (100e-12 + $out_f))}]
        puts [format "output pole with the gate held at %g A and 100 pF: %.4g Hz" $current $pole]
    }
    puts [format "model_undershoot_mv = %.5g" $model_mv]
    puts [format "transistor_undershoot_mv = %.5g" $transistors_mv]
    puts [format "undershoot_error_pct = %.4g" [expr {100.0 * abs($model_mv - $transistors_mv) / $transistors_mv}]]
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
