drc off
crashbackups stop
locking disable
load ldo_core
box values 0 0 0 0

# drawing helpers, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# a 0.3 um via pad that no wire continues is under the 0.144 um2 of Mn.d, so such pads are 0.4 um
proc via {layers x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# trunk tracks

set drops_drawn {}
set nets {vss vin ibias tailp tailn nd drive sense inpf inp inn css n1 run run_n cz cn vout cc pg}
foreach net $nets {
    set track($net) [expr {0.5 + 1.0 * [lsearch $nets $net]}]
}

proc drop {net x y} {
    global track span drops_drawn
    set low [expr {min($y, $track($net))}]
    set high [expr {max($y, $track($net))}]
    foreach other $drops_drawn {
        lassign $other x2 low2 high2 net2
        if {abs($x - $x2) < 0.6 && $low < $high2 + 0.6 && $low2 < $high + 0.6} {
            error "the drop of $net at x = $x runs into the drop of $net2"
        }
    }
    lappend drops_drawn [list $x $low $high $net]
    vwire metal3 $x $y $track($net)
    via via3 $x $track($net)
    lappend span($net) $x
}

# transistor rows

proc mos {model w l fingers} {
    return [magic::gencell_makecell sg13g2::$model w $w l $l nf $fingers guard 0 \
        topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 conn_gates 1 doports 0]
}

proc row {x y units} {
    global lines
    set sd {}
    set gates {}
    foreach unit $units {
        lassign $unit model w l fingers drain gate source
        lappend sd $drain $source
        lappend gates $gate
    }
    set sd [lsort -unique $sd]
    set gates [lsort -unique $gates]
    foreach net $sd {
        set sdline($net) [expr {$y + 0.4 + 0.8 * [lsearch $sd $net]}]
    }

    set bottom [expr {$y + 0.8 * [llength $sd] + 0.6}]
    set top $bottom
    set stubs {}
    foreach unit $units {
        lassign $unit model w l fingers drain gate source
        set pitch [expr {$l + 0.38}]
        set width [expr {$fingers * $pitch + 0.3}]
        set centre [expr {$x + $width / 2.0}]
        place [mos $model $w $l $fingers] $centre [expr {$bottom + $w / 2.0 + 0.095}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set strip [expr {$centre - $fingers * $pitch / 2.0 + $k * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            vwire metal1 $strip $sdline($net) [expr {$bottom + 0.2}] 0.26
            via via1 $strip $sdline($net)
            lappend sdends($net) $strip
        }
        lappend stubs [list [expr {$centre - ($fingers - 1) * $pitch / 2.0}] [expr {$bottom + $w + 0.22}] $gate]
        set top [expr {max($top, $bottom + $w + 0.37)}]
        set x [expr {$x + $width + 0.8}]
    }

    foreach net $gates {
        set gateline($net) [expr {$top + 0.5 + 0.8 * [lsearch $gates $net]}]
    }
    foreach stub $stubs {
        lassign $stub stubx stuby net
        vwire metal1 $stubx $stuby $gateline($net) 0.26
        via via1 $stubx $gateline($net)
        lappend gateends($net) $stubx
    }
    foreach kind {sd gate} {
        foreach net [array names ${kind}ends] {
            set start [::tcl::mathfunc::min {*}[set ${kind}ends($net)]]
            lappend lines [list $net [set ${kind}line($net)] $start]
        }
    }
    return [list $x [expr {$top + 0.5 + 0.8 * [llength $gates]}]]
}

proc rows {x y units patterns {tie ptap}} {
    set right $x
    foreach pattern $patterns {
        lassign [row $x $y [lmap letter $pattern {dict get $units $letter}]] end y
        set right [expr {max($right, $end)}]
        $tie $x [expr {$end - 0.8}] [expr {$y + 0.3}]
        set y [expr {$y + 1.5}]
    }
    return [list $right $y]
}

# ties

proc ptap {x1 x2 y} {
    global lines
    box values [um $x1] [um $y] [um $x2] [um [expr {$y + 0.16}]]
    sg13g2::hvsubconn_draw
    hwire metal1 [expr {$y + 0.08}] $x1 $x2
    lappend lines [list vss [expr {$y + 0.08}] $x1 metal1]
}

# ntap Activ is 1 um wide, which the kit's deck expects of an ntap1
proc ntap {x1 x2 y} {
    global lines
    rect hvnsd $x1 [expr {$y - 0.42}] $x2 [expr {$y + 0.58}]
    rect hvnsc [expr {$x1 + 0.2}] $y [expr {$x2 - 0.2}] [expr {$y + 0.16}]
    hwire metal1 [expr {$y + 0.08}] [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
    lappend lines [list vin [expr {$y + 0.08}] [expr {$x1 + 0.2}] metal1]
}

# drops

proc drops {x} {
    global lines
    set group [lsort -unique [lmap line $lines {lindex $line 0}]]
    foreach net $group {
        set column($net) [expr {$x + 1.0 + 0.8 * [lsearch $group $net]}]
        set highest($net) -1e9
    }
    foreach line $lines {
        lassign $line net y start layer
        if {$layer eq "metal1"} {
            hwire metal1 $y $start $column($net)
            via {via1 via2} $column($net) $y 0.4
        } else {
            hwire metal2 $y $start $column($net)
            via via2 $column($net) $y
        }
        set highest($net) [expr {max($highest($net), $y)}]
    }
    foreach net $group {
        drop $net $column($net) $highest($net)
    }
    set lines {}
    return [expr {$x + 1.0 + 0.8 * [llength $group]}]
}

# resistor strips

# bar contacts would break CntB.h1
proc resistor {model w l strips x y first last} {
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nx [expr {$strips + 2}] \
        guard 0 bar 0 vias 0 doports 0]
    set pitch [expr {$w + 0.48}]
    set width [expr {($strips + 2) * $pitch - 0.48}]
    set middle [expr {$y + $l / 2.0 + 0.43}]
    place $cell [expr {$x + $width / 2.0}] $middle
    set head [expr {$l / 2.0 + 0.28}]
    for {set k 0} {$k < $strips + 2} {incr k} {
        set strip($k) [expr {$x + $w / 2.0 + $k * $pitch}]
    }
    for {set k 1} {$k < $strips} {incr k} {
        set end [expr {$k % 2 ? $head : -$head}]
        hwire metal1 [expr {$middle + $end}] $strip($k) $strip([expr {$k + 1}])
    }
    set far [expr {$strips % 2 ? $head : -$head}]
    foreach {k end net} [list 1 -$head $first $strips $far $last] {
        via {via1 via2} $strip($k) [expr {$middle + $end}] 0.4
        drop $net $strip($k) [expr {$middle + $end}]
    }
    foreach k [list 0 [expr {$strips + 1}]] side {-1 1} {
        set outside [expr {$strip($k) + $side * ($w / 2.0 + 0.6)}]
        hwire metal1 [expr {$middle + $head}] $strip($k) $outside
        hwire metal1 [expr {$middle - $head}] $strip($k) $outside
        vwire metal1 $outside [expr {$middle - $head}] [expr {$middle + $head}]
        via {via1 via2} $outside [expr {$middle + $head}] 0.4
        drop vss $outside [expr {$middle + $head}]
    }
    return [expr {$x + $width + 3.0}]
}

# mim arrays

set cap_unit 11.52

proc capacitor {columns rows x top plate bottom} {
    global cap_unit
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_unit l $cap_unit \
        nx $columns ny $rows doports 0]
    set pitch [expr {$cap_unit + 1.8}]
    place $cell [expr {$x - 0.3 + $columns * $pitch / 2.0}] [expr {$top - $rows * $pitch / 2.0}]
    set right [expr {$x + $columns * $pitch - 0.6}]
    rect metal5 $x [expr {$top - 0.3}] $right [expr {$top + 2.0}]
    for {set k 0} {$k < $columns} {incr k} {
        set centre [expr {$x - 0.3 + $pitch / 2.0 + $k * $pitch}]
        rect metal6 [expr {$centre - 0.82}] $top [expr {$centre + 0.82}] [expr {$top + 5.0}]
    }
    rect metal6 [expr {$x + 0.8}] [expr {$top + 3.0}] [expr {$right - 0.8}] [expr {$top + 5.0}]
    via {via4 via3} [expr {$x + 1.0}] [expr {$top + 1.0}] 0.4
    drop $bottom [expr {$x + 1.0}] [expr {$top + 1.0}]
    via {via5 via4 via3} [expr {$x + 3.0}] [expr {$top + 4.0}] 1.26
    drop $plate [expr {$x + 3.0}] [expr {$top + 4.0}]
    return [expr {$x + $columns * $pitch + 3.0}]
}

set lines {}
set top_band 22.0
set bottom_band -70.0

# tails, bias and sink

set tail_units {
    A {sg13_hv_nmos 2 30 1 tailp ibias vss}
    B {sg13_hv_nmos 2 30 1 tailn ibias vss}
    C {sg13_hv_nmos 2 30 1 ibias ibias vss}
    D {sg13_hv_nmos 2 30 1 drive ibias vss}
    d {sg13_hv_nmos 2 30 1 vss vss vss}
}
set tail_rows {
    {d B A B A B A d}
    {d A B A B A B d}
    {d C D B d A C d}
    {d A B C D A B d}
    {d B A B A B A d}
    {d A B A B A B d}
}
set x 0.0
lassign [rows $x [expr {$top_band + 1.0}] $tail_units $tail_rows] right
ptap $x [expr {$right - 0.8}] $top_band
set x [drops $right]

# pair
#
# xm1 and xm2 in common centroid, with a dummy at each end of both rows

set pair_units {
    A {sg13_hv_nmos 10 1 1 nd inpf tailp}
    B {sg13_hv_nmos 10 1 1 n1 inn tailn}
    d {sg13_hv_nmos 10 1 1 vss vss vss}
}
set x [expr {$x + 4.0}]
set left $x
lassign [rows $left [expr {$top_band + 1.0}] $pair_units {{d B A A B d} {d A B B A d}}] widest y

# boost

set boost_units {
    A {sg13_hv_nmos 10 0.6 8 drive sense vss}
    B {sg13_hv_nmos 2 0.6 1 sense sense vss}
    C {sg13_hv_nmos 1.5 0.6 1 tailp sense vss}
    D {sg13_hv_nmos 1 1 1 sense run_n vss}
    E {sg13_hv_nmos 1 1 1 run_n run vss}
}
lassign [rows $left $y $boost_units {{A B C D E}}] right y
set widest [expr {max($widest, $right)}]

# soft start

set start_units {
    A {sg13_hv_nmos 1 2 1 inpf run_n vss}
    B {sg13_hv_nmos 1 1 1 css run_n vss}
    C {sg13_hv_nmos 2 2 1 css css vss}
    D {sg13_hv_nmos 2 2 10 drive css vss}
    E {sg13_hv_nmos 2 2 3 nd css vss}
}
lassign [rows $left $y $start_units {{A B C D E}}] right y
set widest [expr {max($widest, $right)}]
ptap $left [expr {$widest - 0.8}] $top_band
set x [drops $widest]

# mirror and stage 2

set mirror_units {
    A {sg13_hv_pmos 4 4 1 nd nd vin}
    B {sg13_hv_pmos 4 4 1 n1 nd vin}
    C {sg13_hv_pmos 4 4 1 drive n1 vin}
    D {sg13_hv_pmos 4 4 1 sense nd n1}
    d {sg13_hv_pmos 4 4 1 vin vin vin}
    E {sg13_hv_pmos 5 0.5 2 drive run vin}
    F {sg13_hv_pmos 1 1 1 run_n run vin}
}
set mirror_rows {
    {d B A B A D B C A D B A B A d F}
    {d A B A B D A D B D A B A B d E}
}
set x [expr {$x + 5.0}]
lassign [rows $x [expr {$top_band + 2.0}] $mirror_units $mirror_rows ntap] right y
ntap $x [expr {$right - 0.8}] [expr {$top_band + 0.5}]
rect nwell [expr {$x - 1.5}] [expr {$top_band - 1.0}] [expr {$right + 0.7}] [expr {$y + 0.2}]
set x [drops $right]

# resistors

set x 0.0
set x [resistor rppd 0.5 58 20 $x $bottom_band tailp tailn]
set x [resistor rppd 1 19.4 2 $x $bottom_band cz nd]
set x [resistor rhigh 1 54 10 $x $bottom_band cn vss]
set x [resistor rhigh 0.5 56.665 6 $x $bottom_band inp inpf]

# caps

set x [expr {$x + 3.0}]
set cap_top -12.0
set x [capacitor 1 7 $x $cap_top n1 cn]
set x [capacitor 2 10 $x $cap_top inpf css]
set x [capacitor 5 10 $x $cap_top cc cz]
set x [capacitor 12 10 $x $cap_top pg vout]

# wiring

foreach net $nets {
    set from($net) [expr {[::tcl::mathfunc::min {*}$span($net)] - 2.0}]
    hwire metal4 $track($net) $from($net) [::tcl::mathfunc::max {*}$span($net)] 0.4
}

# labels

foreach port {vin vss ibias inp inn vout cc drive pg run} {
    box values [um $from($port)] [um $track($port)] [um $from($port)] [um $track($port)]
    label $port c metal4
}

select top cell
expand
gds write build/gds/ldo_core.gds
quit -noprompt
