# ==============================================================================
# copy.test   probed channel copy against the real top
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::gorse::copy {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc ::gorse::copy::Fail {message} {
    return -code error -errorcode [list GORSE COPY] "copy: $message"
}

# ------------------------------------------------------------------------------
# Reading a netlist
# ------------------------------------------------------------------------------
# Returns a dict with the top-level elements under "top", every subcircuit
# under "subckt NAME" as {ports elements} and the files named by .include
# under "include", which are not followed. An element is {name kind nets rest}.
# Any other card stops the reading.

proc ::gorse::copy::Value {token} {
    variable scale
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} \
            $token -> number suffix]} {
        return $token
    }
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scale $suffix]}]
    }
    format %.9g $number
}

proc ::gorse::copy::Normal {tokens} {
    lmap token $tokens {
        if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
            set token "$key=[Value $value]"
        } else {
            Value $token
        }
    }
}

proc ::gorse::copy::Lines {text source} {
    set lines {}
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        regsub {(^|\s)\$.*$} $line {} line
        regsub {;.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                Fail "$source:$number: continuation with no card before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc ::gorse::copy::Element {tokens where} {
    set name [lindex $tokens 0]
    set kind [string index $name 0]
    switch -- $kind {
        r - c - v - i - b {
            if {[llength $tokens] < 4} {
                Fail "$where: $name has too few fields"
            }
            return [list $name $kind [lrange $tokens 1 2] [Normal [lrange $tokens 3 end]]]
        }
        x {
            set params [lsearch -all -inline -glob $tokens *=*]
            set positional [lsearch -all -inline -not -glob $tokens *=*]
            if {[llength $positional] < 3} {
                Fail "$where: $name has no nets or no subcircuit"
            }
            set model [lindex $positional end]
            set nets [lrange $positional 1 end-1]
            return [list $name x $nets [concat $model [lsort [Normal $params]]]]
        }
        default {
            Fail "$where: element kind '$kind' of $name is not read"
        }
    }
}

proc ::gorse::copy::parse {text source} {
    set netlist [dict create top {} include {}]
    set current {}
    foreach entry [Lines $text $source] {
        lassign $entry number line
        set where "$source:$number"
        set tokens [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $tokens 0] {
            .subckt {
                if {$current ne ""} {
                    Fail "$where: .subckt inside $current"
                }
                set current [lindex $tokens 1]
                if {[dict exists $netlist subckt $current]} {
                    Fail "$where: $current is defined twice"
                }
                dict set netlist subckt $current [list [lrange $tokens 2 end] {}]
            }
            .ends {
                if {$current eq ""} {
                    Fail "$where: .ends with no .subckt"
                }
                set current {}
            }
            .include {
                if {$current ne "" || [llength $tokens] != 2} {
                    Fail "$where: .include is not read here"
                }
                dict lappend netlist include [lindex $tokens 1]
            }
            .* {
                Fail "$where: card '[lindex $tokens 0]' is not read"
            }
            default {
                set element [Element $tokens $where]
                if {$current eq ""} {
                    dict lappend netlist top $element
                } else {
                    lassign [dict get $netlist subckt $current] ports elements
                    dict set netlist subckt $current [list $ports [lappend elements $element]]
                }
            }
        }
    }
    if {$current ne ""} {
        Fail "$source: $current has no .ends"
    }
    return $netlist
}

proc ::gorse::copy::read_file {file} {
    if {[catch {open $file} channel]} {
        Fail "cannot read $file"
    }
    set text [read $channel]
    close $channel
    parse $text [file tail $file]
}

# Subcircuits of several files in one dict, each defined once.
proc ::gorse::copy::library {netlists} {
    set library {}
    foreach netlist $netlists {
        if {![dict exists $netlist subckt]} {
            continue
        }
        dict for {name body} [dict get $netlist subckt] {
            if {[dict exists $library $name]} {
                Fail "$name is defined in two files"
            }
            dict set library $name $body
        }
    }
    return $library
}

# ------------------------------------------------------------------------------
# Flattening down to the blocks
# ------------------------------------------------------------------------------
# Instances of a subcircuit in the library are expanded, except those named in
# leaves. A net inside an expanded subcircuit keeps its own name, so the copy
# can name it alike; two different nets of one name stop the run.

proc ::gorse::copy::Expand {library leaves elements map path owners} {
    upvar $owners owner
    set flat {}
    foreach element $elements {
        lassign $element name kind nets rest
        set nets [lmap net $nets {
            if {$net eq "0"} {
                set net
            } elseif {[dict exists $map $net]} {
                dict get $map $net
            } else {
                if {[dict exists $owner $net] && [dict get $owner $net] ne $path} {
                    Fail "two nets named $net, in '[dict get $owner $net]' and in '$path'"
                }
                dict set owner $net $path
                set net
            }
        }]
        set model [lindex $rest 0]
        if {$kind ne "x" || $model in $leaves || ![dict exists $library $model]} {
            lappend flat [list $name $kind $nets $rest]
            continue
        }
        lassign [dict get $library $model] ports body
        if {[llength $ports] != [llength $nets]} {
            Fail "$name has [llength $nets] nets, $model has [llength $ports] ports"
        }
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        lappend flat {*}[Expand $library $leaves $body $inner "$path/$name" owner]
    }
    return $flat
}

proc ::gorse::copy::flatten {library leaves elements} {
    set owners {}
    Expand $library $leaves $elements {} {} owners
}

# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------
# A source whose every value is zero is a probe: a voltage source joins its
# two nets and a current source is left out. Returns the elements left and the
# net that each net is joined into.

proc ::gorse::copy::Zero {rest} {
    if {[llength $rest] == 0} {
        return 0
    }
    foreach token $rest {
        if {$token in {dc ac}} {
            continue
        }
        if {![string is double -strict $token] || $token != 0} {
            return 0
        }
    }
    return 1
}

proc ::gorse::copy::Root {parents net} {
    while {[dict exists $parents $net] && [dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

proc ::gorse::copy::probes {elements} {
    set kept {}
    set parents {}
    set nets_seen {}
    foreach element $elements {
        lassign $element name kind nets rest
        lappend nets_seen {*}$nets
        if {$kind in {v i} && [Zero $rest]} {
            if {$kind eq "v"} {
                set first [Root $parents [lindex $nets 0]]
                set second [Root $parents [lindex $nets 1]]
                if {$first ne $second} {
                    dict set parents $second $first
                }
            }
            continue
        }
        lappend kept $element
    }
    set groups {}
    foreach net $nets_seen {
        dict set groups $net [Root $parents $net]
    }
    list $kept $groups
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
# Each net of the copy, joined through its probes, must hold the name of
# exactly one net of the top, and no two of them the same one. Devices are
# then compared by kind, model, nets and values, regardless of their names.
# Returns the differences, one line each; an empty list means equal.

proc ::gorse::copy::Members {groups} {
    set members {}
    dict for {net root} $groups {
        dict lappend members $root $net
    }
    return $members
}

proc ::gorse::copy::Signature {element rename} {
    lassign $element name kind nets rest
    set nets [lmap net $nets {dict get $rename $net}]
    if {$kind in {r c}} {
        set nets [lsort $nets]
    }
    list $kind $nets $rest
}

proc ::gorse::copy::compare {top copy} {
    lassign [probes $top] top_elements top_groups
    lassign [probes $copy] copy_elements copy_groups

    # top net names, each pointing at its joined net
    set top_rename {}
    dict for {root names} [Members $top_groups] {
        set label [join [lsort $names] =]
        foreach name $names {
            dict set top_rename $name $label
        }
    }

    # copy nets onto top nets
    set problems {}
    set copy_rename {}
    set taken {}
    dict for {root names} [Members $copy_groups] {
        set labels [lsort -unique [lmap name $names {
            if {![dict exists $top_rename $name]} continue
            dict get $top_rename $name
        }]]
        set shown [join [lsort $names] ", "]
        if {[llength $labels] == 0} {
            lappend problems "net $shown of the copy is not in the top"
            set label "copy:[join [lsort $names] =]"
        } elseif {[llength $labels] > 1} {
            lappend problems "the copy joins nets [join $labels { and }] of the top"
            set label [join $labels =]
        } else {
            set label [lindex $labels 0]
            if {[dict exists $taken $label]} {
                lappend problems "the copy splits net $label of the top"
            }
            dict set taken $label 1
        }
        foreach name $names {
            dict set copy_rename $name $label
        }
    }

    # devices, as multisets
    set counts {}
    foreach element $top_elements {
        dict incr counts [Signature $element $top_rename] 1
    }
    foreach element $copy_elements {
        dict incr counts [Signature $element $copy_rename] -1
    }
    dict for {signature count} $counts {
        if {$count > 0} {
            lappend problems "only in the top ($count): $signature"
        } elseif {$count < 0} {
            lappend problems "only in the copy ([expr {-$count}]): $signature"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# The channel's two benches
# ------------------------------------------------------------------------------
# The real bench is the top-level part of channel_dut.inc with gorse_probe
# expanded. The copy is flattened only down to the subcircuits that it
# instantiates itself, and the real bench is expanded down to the same ones.
# The copy's file may define no subcircuit but its own and include no file but
# those read here, because a block of a known name defined elsewhere would
# escape the comparison.

proc ::gorse::copy::check {open} {
    global root
    set spice [lmap name {gorse_probe probe_bias probe_buffer} {
        read_file [file join $root spice $name.spice]
    }]
    set dut [read_file [file join $root benches channel_dut.inc]]

    set own [dict keys [library [list $open]]]
    if {$own ne "gorse_probe_open"} {
        Fail "the copy defines [list $own], not gorse_probe_open alone"
    }
    foreach include [dict get $open include] {
        if {$include ni {spice/probe_bias.spice spice/probe_buffer.spice}} {
            Fail "the copy includes $include"
        }
    }
    lassign [dict get $open subckt gorse_probe_open] ports body
    set leaves [lsort -unique [lmap element $body {
        if {[lindex $element 1] ne "x"} continue
        lindex $element 3 0
    }]]

    set library [library [concat $spice [list $dut]]]
    set top [flatten $library $leaves [dict get $dut top]]
    set copy [flatten [library [concat $spice [list $open]]] $leaves [dict get $open top]]
    compare $top $copy
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test copy-read-1 {continuations and comments} -body {
    set netlist [::gorse::copy::parse "* title\nr1 a\n+ b 1k \$ note\nc1 b 0 20F ; note\n" text]
    dict get $netlist top
} -result {{r1 r {a b} 1000} {c1 c {b 0} 2e-14}}

test copy-read-2 {values with their scale factors} -body {
    ::gorse::copy::Normal {10p 1.5meg 2mil 4.7kohm w=5.73 v=temper}
} -result {1e-11 1500000 5.08e-05 4700 w=5.73 v=temper}

test copy-read-3 {instance parameters in any order} -body {
    set netlist [::gorse::copy::parse "xm1 d g s b nfet l=4 w=1\nxm2 d g s b nfet w=1.0 l=4\n" text]
    lmap element [dict get $netlist top] {lindex $element 3}
} -result {{nfet l=4 w=1} {nfet l=4 w=1}}

test copy-read-4 {an include is listed, not followed} -body {
    dict get [::gorse::copy::parse ".include spice/gorse_probe.spice\nr1 a b 1k\n" text] include
} -result spice/gorse_probe.spice

test copy-read-5 {a card that is not read stops the run} -body {
    ::gorse::copy::parse "r1 a b 1k\n.param x=1\n" text
} -returnCodes error -result {copy: text:2: card '.param' is not read}

test copy-read-6 {an element kind that is not read stops the run} -body {
    ::gorse::copy::parse "m1 d g s b nfet\n" text
} -returnCodes error -match glob -result {*element kind 'm'*}

test copy-read-7 {a missing file stops the run} -body {
    ::gorse::copy::read_file [file join $root tests cases absent.inc]
} -returnCodes error -match glob -result {copy: cannot read *absent.inc}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set probed_pair {
.subckt pair in out vss
r1 in mid 1k
r2 mid out 1k
c1 out vss 1p
.ends pair
.subckt pair_open in out vss
r1 in mid_a 1k
v1 mid_a mid dc 0 ac 0
i1 0 mid dc 0 ac 0
r2 out mid 1e3
cload vss out 1000f
.ends pair_open
x1 a b 0 pair
}

proc pair_netlists {text} {
    set netlist [::gorse::copy::parse $text text]
    set library [dict get $netlist subckt]
    list [::gorse::copy::flatten $library {} [dict get $netlist top]] \
         [::gorse::copy::flatten $library {} [string map {pair pair_open} [dict get $netlist top]]]
}

test copy-compare-1 {probes join and drop, names and values are normalised} -body {
    ::gorse::copy::compare {*}[pair_netlists $probed_pair]
} -result {}

test copy-compare-2 {a probe between two nets of the top} -body {
    set text [string map {"mid_a mid" "mid out"} $probed_pair]
    expr {"the copy joins nets b and mid of the top" in [::gorse::copy::compare {*}[pair_netlists $text]]}
} -result 1

test copy-compare-3 {a capacitor of another value} -body {
    ::gorse::copy::compare {*}[pair_netlists [string map {1000f 2p} $probed_pair]]
} -result {{only in the top (1): c {0 b} 1e-12} {only in the copy (1): c {0 b} 2e-12}}

test copy-compare-4 {a net of the copy that the top lacks} -body {
    lindex [::gorse::copy::compare {*}[pair_netlists [string map {"r2 out mid" "r2 out side"} $probed_pair]]] 0
} -result {net side of the copy is not in the top}

test copy-compare-5 {one name for two nets} -body {
    ::gorse::copy::flatten [dict get [::gorse::copy::parse $probed_pair text] subckt] {} \
        [list {x1 x {a b 0} pair} {r9 r {mid 0} 1}]
} -returnCodes error -match glob -result {copy: two nets named mid*}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

proc copy_file {args} {
    global root
    ::gorse::copy::check [::gorse::copy::read_file [file join $root {*}$args]]
}

proc copy_text {extra} {
    global root
    set channel [open [file join $root benches channel_open.inc]]
    set text [read $channel]
    close $channel
    ::gorse::copy::check [::gorse::copy::parse "$text\n$extra\n" channel_open.inc]
}

test copy-channel {the benches' probed copy equals the top} -body {
    copy_file benches channel_open.inc
} -result {}

test copy-planted-inputs {a copy with the OTA inputs exchanged is caught} -body {
    copy_file tests cases copy_ota_inputs_exchanged.inc
} -result {{only in the top (1): x {db a vg settle nb pb vdd 0} probe_ota} {only in the copy (1): x {a db vg settle nb pb vdd 0} probe_ota}}

test copy-planted-capacitor {a copy without its tap wire capacitor is caught} -body {
    copy_file tests cases copy_tap_wire_missing.inc
} -result {{only in the top (1): c {0 tap} 2e-14}}

test copy-own-block {a block defined beside the copy stops the run} -body {
    copy_text ".subckt probe_ota INP INN OUT NB PB VDD VSS\n.ends probe_ota"
} -returnCodes error -result {copy: the copy defines {gorse_probe_open probe_ota}, not gorse_probe_open alone}

test copy-other-include {an include of another file stops the run} -body {
    copy_text ".include benches/probe_ota_fast.spice"
} -returnCodes error -result {copy: the copy includes benches/probe_ota_fast.spice}

cleanupTests
