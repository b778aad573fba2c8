# =============================================================================
# post.test  --  tests of the bench figures from their records
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post.tcl]

# -----------------------------------------------------------------------------
# Records with known answers
# -----------------------------------------------------------------------------

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# CR-RC4 pulses on a flat baseline: each pulse is {tq amplitude tau}
proc write_pulses {dir base pulses tend step} {
    set lines [list " time v(out)"]
    for {set t 0.0} {$t <= $tend} {set t [expr {$t + $step}]} {
        set v $base
        foreach pulse $pulses {
            lassign $pulse tq amplitude tau
            if {$t > $tq} {
                set u [expr {($t - $tq) / $tau}]
                set v [expr {$v + $amplitude * pow($u, 4) * exp(-$u) / 24.0 / 0.195366815}]
            }
        }
        lappend lines [format " %.9e %.9e" $t $v]
    }
    write_file [file join $dir wave.txt] [join $lines \n]\n
}

# return ratio T = (fc / jf) / (1 + jf / second), as wrdata writes it
proc write_loop {path fc second} {
    set lines [list " frequency loop_re loop_im"]
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 50.0)}]
        set b [expr {$f / $second}]
        set d [expr {(1.0 + $b * $b) * $f / $fc}]
        lappend lines [format " %.9e %.9e %.9e" $f [expr {-$b / $d}] [expr {-1.0 / $d}]]
    }
    write_file $path [join $lines \n]\n
}

# 250 mV/fC for 9000 e-
set full [expr {0.250 * 9000 * 1.602176634e-19 * 1e15}]

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

test channel-1 {charge and test pulse in their windows: no miss} -body {
    set dir [makeDirectory channel_pass]
    write_pulses $dir 0.9 [list [list 2e-6 $full 125e-9] [list 6e-6 [expr {0.97 * $full}] 125e-9]] 9e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\npulse 6e-6 9000 1\n"
    post::channel $dir
} -match glob -output "*misses = 0\n"

test channel-2 {a test pulse 15 % below its charge is one miss} -body {
    set dir [makeDirectory channel_low]
    write_pulses $dir 0.9 [list [list 2e-6 $full 125e-9] [list 6e-6 [expr {0.85 * $full}] 125e-9]] 9e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\npulse 6e-6 9000 1\n"
    post::channel $dir
} -match glob -output "*miss: pulse at 6.00 us*test pulse -15.0 %*misses = 1\n"

test channel-3 {a pulse peaking at twice its code's time is one miss} -body {
    set dir [makeDirectory channel_slow]
    write_pulses $dir 0.9 [list [list 2e-6 $full 250e-9]] 6e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\n"
    post::channel $dir
} -match glob -output "*peaking 1.000 us*misses = 1\n"

test channel-4 {half the gain is one miss} -body {
    set dir [makeDirectory channel_half]
    write_pulses $dir 0.9 [list [list 2e-6 [expr {0.5 * $full}] 125e-9]] 6e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\n"
    post::channel $dir
} -match glob -output "*gain 125.0 mV/fC*misses = 1\n"

test channel-6 {a code-1 pulse peaking at 1.3 us is read, as one miss} -body {
    set dir [makeDirectory channel_slower]
    write_pulses $dir 0.9 [list [list 2e-6 $full 325e-9]] 8e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\n"
    post::channel $dir
} -match glob -output "*peaking 1.300 us*misses = 1\n"

test channel-5 {a missing record fails} -body {
    set dir [makeDirectory channel_empty]
    write_file [file join $dir schedule.txt] "charge 2e-6 9000 1\n"
    post::channel $dir
} -returnCodes error -match glob -result {*no table*}

# -----------------------------------------------------------------------------
# Stability: the worst margin in either order
# -----------------------------------------------------------------------------

proc loops {dir gain integrator} {
    foreach name {csa_open1 csa_open15 csa_reset local_vref} { write_loop [file join $dir loop_$name] 1e6 1e15 }
    write_loop [file join $dir loop_shaper_gain] {*}$gain
    write_loop [file join $dir loop_shaper_int1] {*}$integrator
}

test stability-1 {51.8 deg loop read as the worst, listed last} -body {
    set dir [makeDirectory loops_a]
    loops $dir {1e6 1e15} {1e6 1e6}
    post::stability $dir
} -match regexp -output {csa_pm_deg = (89\.9\d*|90)\n.*shaper_pm_deg = 51\.[6-9]\d*\nlocal_pm_deg = (89\.9\d*|90)\n$}

test stability-2 {51.8 deg loop read as the worst, listed first} -body {
    set dir [makeDirectory loops_b]
    loops $dir {1e6 1e6} {1e6 1e15}
    post::stability $dir
} -match regexp -output {csa_pm_deg = (89\.9\d*|90)\n.*shaper_pm_deg = 51\.[6-9]\d*\nlocal_pm_deg = (89\.9\d*|90)\n$}

test stability-3 {no reset loop record fails} -body {
    set dir [makeDirectory loops_c]
    write_loop [file join $dir loop_csa_open1] 1e6 1e15
    write_loop [file join $dir loop_shaper_gain] 1e6 1e15
    post::stability $dir
} -returnCodes error -output * -match glob -result {*csa_reset*}

test stability-4 {51.8 deg local loop read as the worst, listed last} -body {
    set dir [makeDirectory loops_d]
    loops $dir {1e6 1e15} {1e6 1e15}
    write_loop [file join $dir loop_local_mirror_cr1] 1e6 1e15
    write_loop [file join $dir loop_local_vref] 1e6 1e6
    post::stability $dir
} -match regexp -output {shaper_pm_deg = (89\.9\d*|90)\nlocal_pm_deg = 51\.[6-9]\d*\n$}

test stability-5 {51.8 deg local loop read as the worst, listed first} -body {
    set dir [makeDirectory loops_e]
    loops $dir {1e6 1e15} {1e6 1e15}
    write_loop [file join $dir loop_local_mirror_cr1] 1e6 1e6
    post::stability $dir
} -match regexp -output {shaper_pm_deg = (89\.9\d*|90)\nlocal_pm_deg = 51\.[6-9]\d*\n$}

test stability-6 {no local loop record fails} -body {
    set dir [makeDirectory loops_f]
    foreach name {csa_open1 csa_reset shaper_gain} { write_loop [file join $dir loop_$name] 1e6 1e15 }
    post::stability $dir
} -returnCodes error -output * -match glob -result {*local*}

# -----------------------------------------------------------------------------
# Start-up and power
# -----------------------------------------------------------------------------

proc write_startup {dir tau1 tau2} {
    set lines [list " time i(a) i(b)"]
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend lines [format " %.9e %.9e %.9e" $t \
            [expr {1e-5 * (1.0 - exp(-$t / $tau1))}] [expr {2e-5 * (1.0 - exp(-$t / $tau2))}]]
    }
    write_file [file join $dir startup.txt] [join $lines \n]\n
}

test startup-1 {slowest current sets the figure, either column} -body {
    set dir [makeDirectory startup_a]
    write_startup $dir 1e-6 3e-6
    set a [post::startup $dir]
    write_startup $dir 3e-6 1e-6
    post::startup $dir
} -match regexp -output {settle_us = 8\.9\d*\n.*settle_us = 8\.9\d*\n$}

test power-1 {1.8 V at 300 uA and 0.6 V at 10 uA make 0.546 mW} -body {
    set dir [makeDirectory power_a]
    set lines [list " time v(vdd) i(vdd) v(iref) i(v.xref.viref)"]
    for {set i 0} {$i <= 100} {incr i} {
        lappend lines [format " %.9e 1.8 -3e-4 0.6 1e-5" [expr {$i * 1e-7}]]
    }
    write_file [file join $dir supply.txt] [join $lines \n]\n
    post::power $dir
} -match regexp -output {^power_mw = 0\.546\d*\n$}

# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

proc noise_case {dir csa} {
    write_file [file join $dir op.txt] "csa_out baseline\n$csa 0.5\n"
    write_file [file join $dir noise.txt] " frequency onoise_spectrum\n 0 1e-6\n 1e6 1e-6\n"
    write_pulses $dir 0.9 [list [list 2e-6 0.045 250e-9]] 6e-6 2e-9
    write_file [file join $dir schedule.txt] "charge 2e-6 4500 2\n"
}

test noise-1 {1 mV rms over 10 uV per electron is 100 e-} -body {
    set dir [makeDirectory noise_a]
    noise_case $dir 0.52
    post::noise $dir
} -match regexp -output {enc_e = (99\.9\d*|100(\.0\d*)?)\n$}

test noise-2 {an operating point 60 mV from the baseline fails} -body {
    set dir [makeDirectory noise_b]
    noise_case $dir 0.56
    post::noise $dir
} -returnCodes error -output * -match glob -result {*not within 50 mV*}

cleanupTests
