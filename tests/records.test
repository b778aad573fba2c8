# =============================================================================
# records.test  --  tests of the datasheet tables
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts records.tcl]

proc write_csv {name text} {
    return [makeFile [string trimright $text \n] $name]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test records-1 {sweep sorted by code, stretch row left out} -body {
    records::enc [file join $here cases enc_sweep.csv]
} -result {tt {{1 0.5 153.4} {4 2.0 93.5} {15 7.5 69.4}}}

test records-2 {codes in the other order give the same table} -body {
    set path [write_csv reversed.csv "row,where,value,unit,netlist
enc,ss_cold code=15.0,60.0,e- rms,schematic
enc,ss_cold code=2.0,110.0,e- rms,schematic
"]
    records::enc $path
} -result {ss_cold {{2 1.0 110.0} {15 7.5 60.0}}}

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

test records-3 {missing file} -body {
    records::enc [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {records: cannot read*}

test records-4 {value that is not a number} -body {
    records::enc [write_csv garbled.csv "row,where,value,unit,netlist
enc,tt code=2.0,nan?,e- rms,schematic
"]
} -returnCodes error -match glob -result {*is not a number}

test records-5 {no sweep parameter} -body {
    records::enc [write_csv plain.csv "row,where,value,unit,netlist
enc,tt,114.7,e- rms,schematic
"]
} -returnCodes error -match glob -result {*is not CORNER code=N}

test records-6 {two corners in one sweep} -body {
    records::enc [write_csv corners.csv "row,where,value,unit,netlist
enc,tt code=2.0,114.7,e- rms,schematic
enc,ff_hot code=4.0,120.0,e- rms,schematic
"]
} -returnCodes error -match glob -result {*spans corners*}

test records-7 {no enc row} -body {
    records::enc [write_csv empty.csv "row,where,value,unit,netlist
gain,tt,250,mV/fC,schematic
"]
} -returnCodes error -match glob -result {*has no row enc}

test records-8 {short line} -body {
    records::enc [write_csv short.csv "row,where,value,unit,netlist
enc,tt code=2.0
"]
} -returnCodes error -match glob -result {*has 2 fields}

cleanupTests
