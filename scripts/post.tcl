#!/usr/bin/env tclsh
# =============================================================================
# post.tcl  --  figures of the channel benches from their records
# =============================================================================
#
# Usage: tclsh scripts/post.tcl BENCH [DIR]
# DIR defaults to $SIGNOFF_DIR. Figures are printed as "name = value"; a
# record that is missing or cannot be read ends the run with exit status 1.

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable electron 1.602176634e-19

    # channel windows: gain 250 mV/fC within 20 %, peaking within 25 % of code
    variable gain_window    {200.0 300.0}
    variable peaking_window {0.75 1.25}
    variable testpulse_tol  0.10
    variable baseline_tol   0.050
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# lines "charge|pulse TIME ELECTRONS CODE"
proc post::schedule {dir} {
    set path [file join $dir schedule.txt]
    if {![file readable $path]} {
        error "post: no schedule '$path'"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set events {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "post: schedule line '$line' is not KIND TIME ELECTRONS CODE"
        }
        lassign $fields kind time electrons code
        if {$kind ni {charge pulse}
                || ![string is double -strict $time]
                || ![string is double -strict $electrons]
                || ![string is integer -strict $code]
                || $code < 1 || $code > 15} {
            error "post: schedule line '$line' cannot be read"
        }
        lappend events [list $kind $time $electrons $code]
    }
    if {![llength $events]} {
        error "post: schedule '$path' is empty"
    }
    return $events
}

proc post::wave {dir {name out}} {
    set table [measure::read_table [file join $dir wave.txt]]
    return [list [measure::column $table time] [measure::column $table "v($name)"]]
}

# amplitude, peaking time and baseline of one scheduled event; the window
# runs 2.5 peaking times, and at least 2 us past the nominal peak, so that a
# code-1 pulse four times slow still peaks inside it and reads as a miss. The
# baseline is read over one nominal peaking time before the charge, 1 us at
# least, so that a slow drift shows before a long code's peak.
proc post::event_pulse {t v event} {
    lassign $event kind time electrons code
    set nominal [expr {$code * 0.5e-6}]
    set span [expr {max(2.5 * $nominal, $nominal + 2.0e-6)}]
    set before [expr {max($nominal, 1.0e-6)}]
    return [measure::pulse $t $v $time [expr {$time + $span}] $before]
}

proc post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

proc post::peaking {dir} {
    lassign [wave $dir] t v
    set found {}
    foreach event [schedule $dir] {
        set code [lindex $event 3]
        lassign [event_pulse $t $v $event] amplitude peaking
        figure tp_code${code}_us [expr {$peaking * 1e6}]
        figure amplitude_code${code}_mv [expr {$amplitude * 1e3}]
        lappend found $code
    }
    foreach code {1 15} {
        if {$code ni $found} {
            error "post: the peaking schedule has no event at code $code"
        }
    }
}

# amplitude and electrons of a bench's one scheduled charge
proc post::single_pulse {dir bench} {
    lassign [wave $dir] t v
    set events [schedule $dir]
    if {[llength $events] != 1} {
        error "post: the $bench schedule needs one event, not [llength $events]"
    }
    set event [lindex $events 0]
    lassign [event_pulse $t $v $event] amplitude
    return [list $amplitude [lindex $event 2]]
}

proc post::gain {dir} {
    variable electron
    lassign [single_pulse $dir gain] amplitude electrons
    set charge_fc [expr {$electrons * $electron * 1e15}]
    figure gain_mv_per_fc [expr {$amplitude * 1e3 / $charge_fc}]
}

proc post::linearity {dir} {
    lassign [wave $dir] t v
    set charges {0.0}
    set amplitudes {0.0}
    foreach event [schedule $dir] {
        lassign [event_pulse $t $v $event] amplitude
        lappend charges [lindex $event 2]
        lappend amplitudes $amplitude
    }
    if {[llength $charges] < 7} {
        error "post: linearity needs six charges or more"
    }
    figure inl_pct [measure::inl $charges $amplitudes]
    figure fullscale_mv [expr {1e3 * [lindex $amplitudes end]}]
}

proc post::stack {dir} {
    lassign [wave $dir] t v
    set amplitudes {}
    foreach event [schedule $dir] {
        lassign [event_pulse $t $v $event] amplitude
        lappend amplitudes $amplitude
    }
    if {[llength $amplitudes] != 5} {
        error "post: the stack needs five events, not [llength $amplitudes]"
    }
    set first [lindex $amplitudes 0]
    figure last_to_first_pct [expr {100.0 * ([lindex $amplitudes end] / $first - 1.0)}]
}

proc post::testpulse {dir} {
    lassign [wave $dir] t v
    set detector {}
    set pulse {}
    foreach event [schedule $dir] {
        lassign [event_pulse $t $v $event] amplitude
        if {[lindex $event 0] eq "charge"} {
            dict set detector [lindex $event 2] $amplitude
        } else {
            dict set pulse [lindex $event 2] $amplitude
        }
    }
    if {[dict size $detector] != 1 || [dict size $pulse] != 1} {
        error "post: the test-pulse schedule needs one charge and one pulse"
    }
    set qd [lindex [dict keys $detector] 0]
    set qp [lindex [dict keys $pulse] 0]
    set ratio [expr {([dict get $pulse $qp] / $qp) / ([dict get $detector $qd] / $qd)}]
    figure error_pct [expr {100.0 * ($ratio - 1.0)}]
}

proc post::noise {dir} {
    set op [measure::read_table [file join $dir op.txt]]
    set csa  [lindex [measure::column $op csa_out] 0]
    set base [lindex [measure::column $op baseline] 0]
    figure csa_op_v $csa
    figure csa_baseline_v $base
    if {abs($csa - $base) > 0.050} {
        error "post: CSA operating point [format %.3f $csa] V is not within 50 mV of the baseline [format %.3f $base] V"
    }
    set spectrum [measure::read_table [file join $dir noise.txt]]
    lassign [single_pulse $dir noise] amplitude electrons
    set per_electron [expr {$amplitude / $electrons}]
    figure enc_e [measure::enc [measure::column $spectrum frequency] \
        [measure::column $spectrum onoise_spectrum] $per_electron]
}

proc post::power {dir} {
    set table [measure::read_table [file join $dir supply.txt]]
    set t [measure::column $table time]
    set start [expr {[lindex $t 0] + 0.5 * ([lindex $t end] - [lindex $t 0])}]
    set total 0.0
    foreach {volts amps} {v(vdd) i(vdd) v(iref) i(v.xref.viref)} {
        set v [measure::baseline $t [measure::column $table $volts] $start [lindex $t end]]
        set i [measure::baseline $t [measure::column $table $amps] $start [lindex $t end]]
        set total [expr {$total + abs($v * $i)}]
    }
    figure power_mw [expr {$total * 1e3}]
}

proc post::channel {dir} {
    variable electron
    variable gain_window
    variable peaking_window
    variable testpulse_tol
    variable baseline_tol
    lassign [wave $dir] t v
    set misses 0
    set reference {}
    set detector {}
    foreach event [schedule $dir] {
        lassign $event kind time electrons code
        if {[catch {event_pulse $t $v $event} result]} {
            puts "miss: $kind at [format %.2f [expr {$time * 1e6}]] us: $result"
            incr misses
            continue
        }
        lassign $result amplitude peaking base
        set gain [expr {$amplitude * 1e3 / ($electrons * $electron * 1e15)}]
        set ratio [expr {$peaking / ($code * 0.5e-6)}]
        set problems {}
        if {$reference eq {}} {
            set reference $base
        } elseif {abs($base - $reference) > $baseline_tol} {
            lappend problems "baseline [format %.3f $base] V against [format %.3f $reference] V"
        }
        if {$gain < [lindex $gain_window 0] || $gain > [lindex $gain_window 1]} {
            lappend problems "gain [format %.1f $gain] mV/fC"
        }
        if {$ratio < [lindex $peaking_window 0] || $ratio > [lindex $peaking_window 1]} {
            lappend problems "peaking [format %.3f [expr {$peaking * 1e6}]] us"
        }
        if {$kind eq "charge"} {
            if {![dict exists $detector $code]} {
                figure charge_gain_code${code}_mv_per_fc $gain
            }
            dict set detector $code $gain
        } elseif {[dict exists $detector $code]} {
            set error [expr {$gain / [dict get $detector $code] - 1.0}]
            if {abs($error) > $testpulse_tol} {
                lappend problems "test pulse [format %+.1f [expr {100 * $error}]] % from the charge"
            }
        } else {
            lappend problems "test pulse with no charge at code $code before it"
        }
        set label [format "%s at %.2f us, code %d" $kind [expr {$time * 1e6}] $code]
        if {[llength $problems]} {
            puts "miss: $label: [join $problems {, }]"
            incr misses
        } else {
            puts [format "event: %s: %.1f mV/fC, peaking %.3f us" $label $gain [expr {$peaking * 1e6}]]
        }
    }
    if {$reference ne {}} {
        figure baseline_v $reference
    }
    figure misses $misses
}

proc post::stability {dir} {
    set margins {}
    foreach path [lsort [glob -nocomplain -directory $dir loop_*]] {
        set loop [string range [file tail $path] 5 end]
        set table [measure::read_table $path]
        lassign [measure::phase_margin [measure::column $table frequency] \
            [measure::column $table loop_re] [measure::column $table loop_im]] margin crossing
        figure ${loop}_pm_deg $margin
        figure ${loop}_crossing_mhz [expr {$crossing * 1e-6}]
        dict set margins $loop $margin
    }
    foreach {figure pattern} {csa_pm_deg csa_open* csa_reset_pm_deg csa_reset*
                              shaper_pm_deg shaper* local_pm_deg local*} {
        set values [dict values [dict filter $margins key $pattern]]
        if {![llength $values]} {
            error "post: no loop record matches $pattern"
        }
        figure $figure [measure::worst_min $values]
    }
}

proc post::startup {dir} {
    set table [measure::read_table [file join $dir startup.txt]]
    set t [measure::column $table time]
    set settled {}
    foreach name [dict keys $table] {
        if {$name eq "time"} continue
        set value [measure::settle $t [measure::column $table $name] 0.05 2e-6]
        figure settle_[string map {( _ ) {} . _} $name]_us [expr {$value * 1e6}]
        lappend settled $value
    }
    figure settle_us [expr {[measure::worst_max $settled] * 1e6}]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    set benches {peaking gain linearity stack testpulse noise power channel stability startup}
    lassign $argv bench dir
    if {$bench ni $benches} {
        puts stderr "usage: tclsh scripts/post.tcl [join $benches |] \[DIR\]"
        exit 2
    }
    if {$dir eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "post: no DIR given and SIGNOFF_DIR is not set"
            exit 2
        }
        set dir $env(SIGNOFF_DIR)
    }
    if {[catch {post::$bench $dir} message]} {
        puts stderr $message
        exit 1
    }
}
