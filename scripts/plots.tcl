#!/usr/bin/env tclsh
# =============================================================================
# plots.tcl  --  datasheet plots from the recorded tables
# =============================================================================
# gnuplot comes from Debian (gnuplot-nox); the script does not install it.

package require Tcl 8.6

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable size "640,400"
    variable plots {
        enc_peaking   {enc_tt.txt}
        pulse_shapes  {pulses_tt.txt}
        linearity     {linearity_tt.txt}
        code_change   {code_change_tt.txt}
    }
}

# -----------------------------------------------------------------------------
# gnuplot scripts
# -----------------------------------------------------------------------------

proc plots::header {png title xlabel ylabel} {
    variable size
    return [join [list \
        "set terminal pngcairo size $size font 'sans,10'" \
        "set output '$png'" \
        "set datafile commentschars '#'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" ] \n]
}

# the first line after the comments names the columns
proc plots::enc_peaking {png data} {
    return [join [list [header $png "ENC against peaking time, tt, .noise estimate" \
        "nominal peaking time (us)" "ENC (e- rms)"] \
        "set key off" \
        "set yrange \[0:*\]" \
        "plot '$data' every ::1 using 2:3 with linespoints pt 7"] \n]
}

proc plots::pulse_shapes {png data} {
    set columns [table_columns $data]
    set lines {}
    for {set i 1} {$i < [llength $columns]} {incr i} {
        set name [lindex $columns $i]
        lappend lines "'$data' every ::1 using 1:[expr {$i + 1}] with lines title '[string map {code {code }} $name]'"
    }
    return [join [list [header $png "Pulse at every code, model at tt, 9000 e-" \
        "time from the charge (us)" "out above its baseline (mV)"] \
        "set key outside right" \
        "plot [join $lines {, }]"] \n]
}

proc plots::linearity {png data} {
    return [join [list [header $png "Amplitude against charge, model at tt" \
        "charge (e-)" "amplitude (mV)"] \
        "set key top left" \
        "set y2label 'deviation from the 0 to 9000 e- line (% of 9000 e-)'" \
        "set y2tics" \
        "set ytics nomirror" \
        "plot '$data' every ::1 using 1:2 with lines title 'amplitude', \
              '$data' every ::1 using 1:3 axes x1y2 with lines title 'deviation'"] \n]
}

proc plots::code_change {png data} {
    return [join [list [header $png "Output after a change of code under reset, model at tt" \
        "time (us)" "out (V)"] \
        "set key top right" \
        "plot '$data' every ::1 using 1:2 with lines title 'out', \
              '$data' every ::1 using 1:3 with steps title 'rst (V)'"] \n]
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

proc plots::table_columns {path} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq {}} continue
        return [regexp -all -inline {\S+} $line]
    }
    error "plots: '$path' has no column names"
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc plots::make {name} {
    variable root
    variable plots
    if {![dict exists $plots $name]} {
        error "plots: no plot '$name' (one of [join [dict keys $plots] {, }])"
    }
    set data [file join $root doc records [lindex [dict get $plots $name] 0]]
    if {![file readable $data]} {
        error "plots: cannot read '$data'; make its record first"
    }
    set png [file join $root doc $name.png]
    set script [$name $png $data]
    if {[catch {exec gnuplot << $script} message]} {
        error "plots: gnuplot failed on $name: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no '$png'"
    }
    puts "plots: wrote doc/$name.png"
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[auto_execok gnuplot] eq {}} {
        puts stderr "plots: gnuplot is not installed (Debian: apt-get install gnuplot-nox)"
        exit 1
    }
    set names $argv
    if {![llength $names]} {
        set names [dict keys $plots::plots]
    }
    foreach name $names {
        if {[catch {plots::make $name} message]} {
            puts stderr $message
            exit 1
        }
    }
}
