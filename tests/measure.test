# =============================================================================
# measure.test  --  tests of the measurement procedures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts post.tcl]

# -----------------------------------------------------------------------------
# Signals with known answers
# -----------------------------------------------------------------------------

# CR-RC4 response to a step at tq: peak 4^4 e^-4 / 4! = 0.19537 at tq + 4 tau
proc crrc4 {amplitude tau tq tend step {offset 0.0}} {
    set t {}
    set v {}
    for {set x 0.0} {$x <= $tend} {set x [expr {$x + $step}]} {
        lappend t $x
        if {$x <= $tq} {
            lappend v $offset
        } else {
            set u [expr {($x - $tq) / $tau}]
            lappend v [expr {$offset + $amplitude * pow($u, 4) * exp(-$u) / 24.0 / 0.195366815}]
        }
    }
    return [list $t $v]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc write_wave {dir t v} {
    set lines [list " time v(out)"]
    foreach ti $t vi $v {
        lappend lines [format " %.9e %.9e" $ti $vi]
    }
    write_file [file join $dir wave.txt] [join $lines \n]\n
}

set scratch [makeDirectory records]

# -----------------------------------------------------------------------------
# Pulse height and peaking time
# -----------------------------------------------------------------------------

test peak-1 {CR-RC4 peak height and time} -body {
    lassign [crrc4 0.36 125e-9 1e-6 4e-6 1e-9] t v
    lassign [measure::peak $t $v 1e-6 3e-6] tpeak vpeak
    list [near $vpeak 0.36 1e-4] [near $tpeak 1.5e-6 2e-9]
} -result {1 1}

test pulse-1 {amplitude above an offset baseline, peaking from tq} -body {
    lassign [crrc4 0.18 250e-9 2e-6 6e-6 2e-9 0.95] t v
    lassign [measure::pulse $t $v 2e-6 4.5e-6] amplitude peaking base
    list [near $amplitude 0.18 1e-4] [near $peaking 1e-6 4e-9] [near $base 0.95 1e-9]
} -result {1 1 1}

test pulse-2 {a factor of two in tau doubles the peaking time} -body {
    lassign [crrc4 0.1 250e-9 1e-6 6e-6 2e-9] t v
    lassign [measure::pulse $t $v 1e-6 4e-6] a1 p1
    lassign [crrc4 0.1 500e-9 1e-6 8e-6 2e-9] t v
    lassign [measure::pulse $t $v 1e-6 7e-6] a2 p2
    list [near [expr {$p2 / $p1}] 2.0 0.01] [near $p1 1e-6 4e-9]
} -result {1 1}

test pulse-3 {a negative-going pulse has no peak} -body {
    lassign [crrc4 -0.2 125e-9 1e-6 4e-6 1e-9] t v
    measure::pulse $t $v 1e-6 3e-6
} -returnCodes error -match glob -result {*window edge*}

# the pulse of pulse-1 with a ramp added to every sample
proc on_ramp {t v slope} {
    set out {}
    foreach ti $t vi $v { lappend out [expr {$vi + $slope * $ti}] }
    return $out
}

# a ramp of 2 % of the amplitude each microsecond, carried 1.5 us from the
# window's middle to the peak
test pulse-4 {a rising baseline fails with its drift at the peak} -body {
    lassign [crrc4 0.18 250e-9 2e-6 6e-6 2e-9 0.95] t v
    measure::pulse $t [on_ramp $t $v [expr {0.02 * 0.18 / 1e-6}]] 2e-6 4.5e-6
} -returnCodes error -match glob -result {*baseline drifts by 5.4? mV*}

test pulse-5 {a falling baseline fails with its drift at the peak} -body {
    lassign [crrc4 0.18 250e-9 2e-6 6e-6 2e-9 0.95] t v
    measure::pulse $t [on_ramp $t $v [expr {-0.02 * 0.18 / 1e-6}]] 2e-6 4.5e-6
} -returnCodes error -match glob -result {*baseline drifts by -5.[34]? mV*}

test pulse-6 {a drift of 0.5 % in either direction is read} -body {
    set found {}
    foreach sign {1 -1} {
        lassign [crrc4 0.18 250e-9 2e-6 6e-6 2e-9 0.95] t v
        set slope [expr {$sign * 0.005 * 0.18 / 1e-6}]
        lassign [measure::pulse $t [on_ramp $t $v $slope] 2e-6 4.5e-6] amplitude
        lappend found [near $amplitude 0.18 0.002]
    }
    set found
} -result {1 1}

# The drift check of the first reader: twice the difference of the means of
# the halves of the microsecond before the charge, against 1 % of the pulse.
proc short_drift {t v tq} {
    set start [expr {$tq - 1e-6}]
    set middle [expr {$tq - 0.5e-6}]
    expr {2.0 * ([measure::baseline $t $v $middle $tq] - [measure::baseline $t $v $start $middle])}
}

# code 15: 360 mV peaking 7.5 us after the charge at 10 us, read by the
# channel benches' event reader
test pulse-7 {a code-15 pulse on a 1 mV/us ramp passes the short check and fails} -body {
    lassign [crrc4 0.36 1.875e-6 10e-6 30e-6 10e-9] t v
    set v [on_ramp $t $v 1e3]
    set short [expr {abs([short_drift $t $v 10e-6]) < 0.01 * 0.36}]
    set status [catch {post::event_pulse $t $v {charge 10e-6 9000 15}} message]
    list $short $status [string match {*baseline drifts by 11.* mV*} $message]
} -result {1 1 1}

test pulse-8 {a code-15 pulse on a flat baseline passes both checks} -body {
    lassign [crrc4 0.36 1.875e-6 10e-6 30e-6 10e-9 0.4] t v
    set short [expr {abs([short_drift $t $v 10e-6]) < 0.01 * 0.36}]
    lassign [post::event_pulse $t $v {charge 10e-6 9000 15}] amplitude peaking base
    list $short [near $amplitude 0.36 1e-4] [near $peaking 7.5e-6 20e-9] [near $base 0.4 1e-9]
} -result {1 1 1 1}

test peak-2 {an empty window fails} -body {
    measure::peak {0 1 2} {0 1 0} 5 6
} -returnCodes error -match glob -result {*no samples*}

test baseline-1 {mean of a ramp is its midpoint} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 100} {incr i} { lappend t $i; lappend v [expr {2.0 * $i}] }
    measure::baseline $t $v 20 60
} -result 80.0

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

test inl-1 {straight line has no nonlinearity} -body {
    near [measure::inl {0 1500 3000 4500 6000 7500 9000} {0 0.06 0.12 0.18 0.24 0.30 0.36}] 0.0 1e-9
} -result 1

test inl-2 {known bow: 0.397 % of full scale} -body {
    format %.4f [measure::inl {0 1 2 3} {0 1 2 3.03}]
} -result 0.3972

test inl-3 {three points, two thirds of full scale} -body {
    format %.1f [measure::inl {0 1 2} {0 1 0.5}]
} -result 66.7

test inl-4 {unequal column lengths fail} -body {
    measure::inl {0 1 2} {0 1}
} -returnCodes error -match glob -result {*amplitudes for 3 charges*}

# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

test enc-1 {flat 1 uV/rtHz over 1 MHz is 1 mV rms, 100 e- at 10 uV/e} -body {
    format %.3f [measure::enc {0 5e5 1e6} {1e-6 1e-6 1e-6} 1e-5]
} -result 100.000

test enc-2 {density is squared before integration} -body {
    format %.3f [measure::enc {0 1e6} {2e-6 2e-6} 1e-5]
} -result 200.000

test enc-3 {falling frequencies fail} -body {
    measure::enc {1e6 1e3} {1e-6 1e-6} 1e-5
} -returnCodes error -match glob -result {*do not rise*}

test enc-4 {a non-positive signal fails} -body {
    measure::enc {0 1e6} {1e-6 1e-6} -1e-5
} -returnCodes error -match glob -result {*not positive*}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

proc loop {fc second} {
    set f {}; set re {}; set im {}
    for {set k 0} {$k <= 400} {incr k} {
        set x [expr {1e3 * pow(10.0, $k / 50.0)}]
        # T = (fc / jf) / (1 + jf / second)
        set a [expr {1.0}]
        set b [expr {$x / $second}]
        set denominator [expr {($a * $a + $b * $b) * $x / $fc}]
        lappend f $x
        lappend re [expr {-$b / $denominator}]
        lappend im [expr {-$a / $denominator}]
    }
    return [list $f $re $im]
}

test pm-1 {integrator with a pole at the crossing frequency: 51.8 deg} -body {
    lassign [loop 1e6 1e6] f re im
    lassign [measure::phase_margin $f $re $im] margin crossing
    list [near $margin 51.83 0.3] [near [expr {$crossing / 0.786e6}] 1.0 0.01]
} -result {1 1}

test pm-2 {integrator alone: 90 deg at fc} -body {
    lassign [loop 2e6 1e15] f re im
    lassign [measure::phase_margin $f $re $im] margin crossing
    list [near $margin 90.0 0.1] [near $crossing 2e6 2e4]
} -result {1 1}

test pm-3 {positive feedback (sign swapped) gives no 51.8 deg margin} -body {
    lassign [loop 1e6 1e6] f re im
    set re [lmap x $re {expr {-$x}}]
    set im [lmap x $im {expr {-$x}}]
    lassign [measure::phase_margin $f $re $im] margin
    near $margin 51.83 5.0
} -result 0

test pm-4 {loop gain below one at the start fails} -body {
    measure::phase_margin {1 2 3} {0.5 0.4 0.3} {0 0 0}
} -returnCodes error -match glob -result {*below one*}

# -----------------------------------------------------------------------------
# Worst values and settling
# -----------------------------------------------------------------------------

test worst-1 {smallest margin in both orders} -body {
    list [measure::worst_min {72.0 48.5}] [measure::worst_min {48.5 72.0}]
} -result {48.5 48.5}

test worst-2 {longest settling in both orders} -body {
    list [measure::worst_max {3.5 12.0}] [measure::worst_max {12.0 3.5}]
} -result {12.0 12.0}

test settle-1 {exponential settles into 5 % after 3 tau} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend t [expr {$i * 1e-8}]
        lappend v [expr {1e-5 * (1.0 - exp(-$i * 1e-8 / 1e-6))}]
    }
    near [measure::settle $t $v 0.05 2e-6] [expr {1e-6 * log(20.0)}] 2e-8
} -result 1

test settle-2 {a record still moving at its end fails} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 100} {incr i} { lappend t $i; lappend v [expr {1.0 + $i}] }
    measure::settle $t $v 0.05 10
} -returnCodes error -match glob -result {*not settled*}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

test table-1 {a missing table fails} -body {
    measure::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no table*}

test table-2 {a garbled value fails} -body {
    set path [file join $scratch garbled.txt]
    write_file $path " time v(out)\n 0 0.5\n 1e-9 nan\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*has 'nan'*}

test table-3 {a short row fails} -body {
    set path [file join $scratch short.txt]
    write_file $path " time v(out)\n 0 0.5\n 1e-9\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*1 fields, not 2*}

test table-4 {a table without its header fails} -body {
    set path [file join $scratch bare.txt]
    write_file $path " 0 0.5\n 1e-9 0.6\n"
    measure::read_table $path
} -returnCodes error -match glob -result {*no header*}

test schedule-1 {a garbled schedule line fails} -body {
    set dir [makeDirectory garbled_schedule]
    write_file [file join $dir schedule.txt] "charge 1e-6 lots 2\n"
    post::schedule $dir
} -returnCodes error -match glob -result {*cannot be read*}

test gain-1 {250 mV/fC from a 4500 e- pulse} -body {
    set dir [makeDirectory gain_case]
    set charge_fc [expr {4500 * 1.602176634e-19 * 1e15}]
    lassign [crrc4 [expr {0.250 * $charge_fc}] 250e-9 3e-6 6e-6 2e-9 0.9] t v
    write_wave $dir $t $v
    write_file [file join $dir schedule.txt] "charge 3e-6 4500 2\n"
    post::gain $dir
} -match regexp -output {^gain_mv_per_fc = (249\.99[5-9]\d*|250(\.00[0-4]\d*)?)\n$}

test testpulse-1 {test pulse 4 % high, in either order} -body {
    set dir [makeDirectory testpulse_case]
    lassign [crrc4 0.300 250e-9 2e-6 5e-6 2e-9 0.9] t1 v1
    lassign [crrc4 0.312 250e-9 2e-6 5e-6 2e-9 0.9] t2 v2
    set t [concat $t1 [lmap x [lrange $t2 1 end] {expr {$x + 5e-6}}]]
    write_wave $dir $t [concat $v1 [lrange $v2 1 end]]
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 2\npulse 7e-6 9000 2\n"
    set first [post::testpulse $dir]
    write_wave $dir $t [concat $v2 [lrange $v1 1 end]]
    write_file [file join $dir schedule.txt] "pulse 2e-6 9000 2\ncharge 7e-6 9000 2\n"
    post::testpulse $dir
} -match regexp -output {^error_pct = (3\.99[89]\d*|4(\.00[0-2]\d*)?)\nerror_pct = (3\.99[89]\d*|4(\.00[0-2]\d*)?)\n$}

cleanupTests
