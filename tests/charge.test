# =============================================================================
# charge.test  --  the benches' charge source into a known capacitor
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

# 9000 e- into 10 fF
set expected [expr {-9000 * 1.602176634e-19 / 10e-15}]

# step across the charge at 1 us, from the decks in tests/cases
proc step_of {name} {
    set deck [file join $::here cases $name.sp]
    set dir [makeDirectory $name]
    set start [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > run.log 2>@1} message]
    cd $start
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    set table [measure::read_table [file join $dir wave.txt]]
    set t [measure::column $table time]
    set v [measure::column $table v(n)]
    expr {[measure::baseline $t $v 1.5e-6 2e-6] - [measure::baseline $t $v 0.5e-6 1e-6]}
}

test charge-1 {the source delivers Q/C within 0.5 %, electrons in} -body {
    set step [step_of charge_exact]
    list [expr {$step < 0}] [expr {abs($step / $::expected - 1.0) <= 0.005}]
} -result {1 1}

test charge-2 {a trapezoid sized as a rectangle is 5 % light and fails} -body {
    set ratio [expr {[step_of charge_trapezoid] / $::expected}]
    list [expr {abs($ratio - 1.0) > 0.005}] [expr {abs($ratio - 0.95) < 0.002}]
} -result {1 1}

cleanupTests
