# current of a mos from weak to strong inversion, forward less reverse
proc ekv {v vt slope spec ut {drop 1e3}} {
    return [expr {$spec * ([ekv_half [expr {$v - $vt}] $slope $ut] - [ekv_half [expr {$v - $drop - $vt}] $slope $ut])}]
}

proc ekv_half {overdrive slope ut} {
    set x [expr {$overdrive / (2.0 * $slope * $ut)}]
    if {$x > 40} {
        return [expr {$x * $x}]
    }
    if {$x < -40} {
        return [expr {exp(2 * $x)}]
    }
    return [expr {pow(log(1 + exp($x)), 2)}]
}

# threshold, slope and specific current through three points of rising current
proc fit_ekv {points ut {drop 1e3}} {
    lassign $points p1 p2 p3
    lassign $p1 v1 i1
    lassign $p2 v2 i2
    lassign $p3 v3 i3

    # above this slope the two outer points lie closer than weak inversion allows
    set low 0.3
    set high [expr {0.999 * ($v3 - $v1) / ($ut * log($i3 / $i1))}]
    for {set step 0} {$step < 60} {incr step} {
        set slope [expr {0.5 * ($low + $high)}]
        lassign [fit_ekv_two $v1 $i1 $v3 $i3 $slope $ut $drop] vt spec
        if {[ekv $v2 $vt $slope $spec $ut $drop] > $i2} {
            set low $slope
        } else {
            set high $slope
        }
    }
    return [list $vt $slope $spec]
}

proc fit_ekv_two {v1 i1 v3 i3 slope ut drop} {
    set low [expr {$v1 - 3.0}]
    set high [expr {$v3 + 3.0}]
    for {set step 0} {$step < 80} {incr step} {
        set vt [expr {0.5 * ($low + $high)}]
        set ratio [expr {[ekv $v1 $vt $slope 1.0 $ut $drop] / [ekv $v3 $vt $slope 1.0 $ut $drop]}]
        if {$ratio > $i1 / $i3} {
            set low $vt
        } else {
            set high $vt
        }
    }
    return [list $vt [expr {$i3 / [ekv $v3 $vt $slope 1.0 $ut $drop]}]]
}

# first abscissa where a rising column passes a level
proc where {xs ys level} {
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$previous_y < $level && $y >= $level} {
            return [expr {$previous_x + double($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "the curve never reaches [format %g $level]"
}

proc value_at {xs ys x0} {
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {($previous_x - $x0) * ($x - $x0) <= 0 && $x != $previous_x} {
            return [expr {$previous_y + double($x0 - $previous_x) * ($y - $previous_y) / ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "[format %g $x0] lies outside the sweep"
}
