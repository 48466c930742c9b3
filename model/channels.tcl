# ==============================================================================
# channels.tcl   ngspice runs of model channels and their tables
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] benches wrdata.tcl]

namespace eval ::gorse::channels {
    namespace export run

    variable osdi [file join [file dirname [file dirname [file normalize [info script]]]] \
                       build model gorse_probe.osdi]
}

# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------
# A channel is a dict of its model parameters, its two codes and optionally
# a source into its thermal pin. Each gets its own model card and code pins
# that follow the supply through unity-gain sources. The control lines run
# in batch, and the ngspice output is returned.

proc ::gorse::channels::run {file channels control} {
    variable osdi
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make model)"
    }
    set out [open $file w]
    puts $out "* gorse-probe model channels"
    puts $out ".option num_threads=1"
    puts $out "vdd vdd 0 1.8"
    set index 0
    foreach channel $channels {
        set card ".model channel_$index gorse_probe_model"
        dict for {name value} [dict get $channel parameters] {
            append card " $name=[format %.9g $value]"
        }
        puts $out $card
        set nodes {}
        foreach pins {slope offset} {
            set code [dict get $channel $pins]
            for {set bit 0} {$bit < 5} {incr bit} {
                set node ${pins}${bit}_$index
                puts $out "e$node $node 0 vdd 0 [expr {($code >> $bit) & 1}]"
                lappend nodes $node
            }
        }
        set heat 0
        if {[dict exists $channel heat]} {
            set heat [dict get $channel heat]
        }
        puts $out "iheat_$index 0 heat_$index $heat"
        puts $out "nchannel_$index vdd 0 vout_$index [join $nodes] heat_$index channel_$index"
        puts $out "cload_$index vout_$index 0 10p"
        incr index
    }
    puts $out ".control"
    puts $out "pre_osdi $osdi"
    puts $out "set wr_singlescale"
    puts $out "set wr_vecnames"
    foreach line $control {
        puts $out $line
    }
    puts $out ".endc"
    puts $out ".end"
    close $out

    if {[catch {exec ngspice -b $file </dev/null 2>@1} output]} {
        error "ngspice failed on [file tail $file]: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|doanalyses:)|aborted|too small} $line]} {
            error "ngspice on [file tail $file]: $line"
        }
    }
    return $output
}

package provide gorse::channels 1.0
