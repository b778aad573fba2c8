# =============================================================================
# measure.tcl  --  pulse, linearity, noise and loop measurements
# =============================================================================

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_table column baseline peak pulse inl enc \
        phase_margin worst_min worst_max settle
}

# -----------------------------------------------------------------------------
# Tables written by ngspice wrdata (wr_singlescale, wr_vecnames)
# -----------------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table '$path'"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] < 2} {
        error "measure: table '$path' has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: table '$path' has no header line"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: '$path' line $row has [llength $fields] fields, not $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "measure: '$path' line $row has '$value'"
            }
            lset columns $i [linsert [lindex $columns $i] end $value]
        }
    }
    set table {}
    foreach name $names values $columns {
        dict set table $name $values
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' in table ([dict keys $table])"
    }
    return [dict get $table $name]
}

# -----------------------------------------------------------------------------
# Pulses
# -----------------------------------------------------------------------------

# mean of v over t0..t1, weighted by time step
proc measure::baseline {t v t0 t1} {
    set area 0.0
    set span 0.0
    set count 0
    set tprev {}
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} {
            set tprev {}
            continue
        }
        incr count
        if {$tprev ne {}} {
            set dt [expr {$ti - $tprev}]
            set area [expr {$area + 0.5 * ($vi + $vprev) * $dt}]
            set span [expr {$span + $dt}]
        }
        set tprev $ti
        set vprev $vi
    }
    if {$count == 0} {
        error "measure: no samples between $t0 and $t1"
    }
    if {$span == 0.0} {
        return $vprev
    }
    return [expr {$area / $span}]
}

# highest point of v in t0..t1, refined by a parabola through three samples
proc measure::peak {t v t0 t1} {
    set best -1
    set index 0
    set first -1
    set last -1
    foreach ti $t vi $v {
        if {$ti >= $t0 && $ti <= $t1} {
            if {$first < 0} { set first $index }
            set last $index
            if {$best < 0 || $vi > [lindex $v $best]} {
                set best $index
            }
        }
        incr index
    }
    if {$best < 0} {
        error "measure: no samples between $t0 and $t1"
    }
    if {$best == $first || $best == $last} {
        error "measure: highest point lies at the window edge, no peak between $t0 and $t1"
    }
    set ta [lindex $t [expr {$best - 1}]]
    set tb [lindex $t $best]
    set tc [lindex $t [expr {$best + 1}]]
    set va [lindex $v [expr {$best - 1}]]
    set vb [lindex $v $best]
    set vc [lindex $v [expr {$best + 1}]]

    # parabola through (ta,va) (tb,vb) (tc,vc)
    set d1 [expr {($vb - $va) / ($tb - $ta)}]
    set d2 [expr {($vc - $vb) / ($tc - $tb)}]
    set curvature [expr {($d2 - $d1) / ($tc - $ta)}]
    if {$curvature >= 0.0} {
        return [list $tb $vb]
    }
    set tpeak [expr {0.5 * ($ta + $tb) - $d1 / (2.0 * $curvature)}]
    if {$tpeak < $ta || $tpeak > $tc} {
        return [list $tb $vb]
    }
    set vpeak [expr {$vb + $d1 * ($tpeak - $tb) + $curvature * ($tpeak - $ta) * ($tpeak - $tb)}]
    return [list $tpeak $vpeak]
}

# amplitude above the baseline before tq, and time from tq to the peak
proc measure::pulse {t v tq tend {before 1e-6} {drift_limit 0.01}} {
    set start [expr {$tq - $before}]
    set middle [expr {$tq - 0.5 * $before}]
    set base [baseline $t $v $start $tq]
    lassign [peak $t $v $tq $tend] tpeak vpeak
    set amplitude [expr {$vpeak - $base}]

    # A pulse read on a moving baseline is read wrong, so it fails. The slope
    # comes from the means of the window's halves and is carried from the
    # window's middle, where the mean lies on a ramp, to the peak.
    set slope [expr {([baseline $t $v $middle $tq] - [baseline $t $v $start $middle]) / (0.5 * $before)}]
    set drift [expr {$slope * ($tpeak - $middle)}]
    if {abs($drift) > $drift_limit * abs($amplitude)} {
        error [format "measure: baseline drifts by %.2f mV at the peak, from the %.2f us before the\
            charge, more than %.3g %% of its %.2f mV amplitude" [expr {1e3 * $drift}] \
            [expr {1e6 * $before}] [expr {100.0 * $drift_limit}] [expr {1e3 * $amplitude}]]
    }
    return [list $amplitude [expr {$tpeak - $tq}] $base]
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

# largest deviation from the least-squares line, in percent of the line's
# value at the largest charge
proc measure::inl {charges amplitudes} {
    set n [llength $charges]
    if {$n != [llength $amplitudes]} {
        error "measure: [llength $amplitudes] amplitudes for $n charges"
    }
    if {$n < 3} {
        error "measure: a line fit needs three points or more, not $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $charges y $amplitudes {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0.0} {
        error "measure: charges are all equal"
    }
    set slope  [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set xmax [tcl::mathfunc::max {*}$charges]
    set fullscale [expr {$slope * $xmax + $offset}]
    if {$fullscale <= 0.0} {
        error "measure: full scale $fullscale is not positive"
    }
    set worst 0.0
    foreach x $charges y $amplitudes {
        set deviation [expr {abs($y - ($slope * $x + $offset))}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [expr {100.0 * $worst / $fullscale}]
}

# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

# rms output noise from a density in V/sqrt(Hz), over the peak per electron
proc measure::enc {freq density peak_per_electron} {
    if {[llength $freq] != [llength $density] || [llength $freq] < 2} {
        error "measure: noise spectrum needs two points or more in matching columns"
    }
    if {$peak_per_electron <= 0.0} {
        error "measure: peak per electron $peak_per_electron is not positive"
    }
    set power 0.0
    set fprev {}
    foreach f $freq d $density {
        if {$d < 0.0} {
            error "measure: negative noise density $d at $f Hz"
        }
        if {$fprev ne {}} {
            if {$f <= $fprev} {
                error "measure: frequencies do not rise at $f Hz"
            }
            set power [expr {$power + 0.5 * ($d * $d + $dprev * $dprev) * ($f - $fprev)}]
        }
        set fprev $f
        set dprev $d
    }
    return [expr {sqrt($power) / $peak_per_electron}]
}

# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------

# phase margin of a return ratio T (closed loop goes as 1/(1+T)), given as
# real and imaginary parts; the phase is unwrapped from the first point
proc measure::phase_margin {freq re im} {
    set n [llength $freq]
    if {$n < 2 || [llength $re] != $n || [llength $im] != $n} {
        error "measure: loop gain needs two points or more in matching columns"
    }
    set pi [expr {acos(-1.0)}]
    set phases {}
    set magnitudes {}
    set unwrapped {}
    foreach x $re y $im {
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$unwrapped ne {}} {
            while {$phase - $unwrapped > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $unwrapped < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set unwrapped $phase
        lappend phases $phase
        lappend magnitudes [expr {hypot($x, $y)}]
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: loop gain [lindex $magnitudes 0] is below one at the first frequency"
    }
    for {set i 1} {$i < $n} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $freq [expr {$i - 1}]]
            set f1 [lindex $freq $i]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set crossing [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "measure: loop gain does not fall through one"
}

# -----------------------------------------------------------------------------
# Worst values and settling
# -----------------------------------------------------------------------------

proc measure::worst_min {values} {
    if {![llength $values]} {
        error "measure: no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::worst_max {values} {
    if {![llength $values]} {
        error "measure: no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

# time after which v stays within a share tol of its final value; the record
# must end with a settled stretch of at least hold
proc measure::settle {t v tol hold} {
    if {[llength $t] < 2 || [llength $t] != [llength $v]} {
        error "measure: settling needs two points or more in matching columns"
    }
    set final [lindex $v end]
    set band [expr {abs($final) * $tol}]
    if {$band == 0.0} {
        error "measure: final value is zero, no relative band"
    }
    set settled [lindex $t 0]
    foreach ti $t vi $v {
        if {abs($vi - $final) > $band} {
            set settled $ti
        }
    }
    if {[lindex $t end] - $settled < $hold} {
        error "measure: not settled for $hold s before the end of the record"
    }
    return $settled
}
