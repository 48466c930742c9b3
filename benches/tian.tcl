# ==============================================================================
# tian.tcl   phase margin from Tian probe AC runs
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval ::gorse::tian {
    namespace export loop_gain margin worst

    # fewest frequency points a run may hold
    variable min_rows 10
}

proc ::gorse::tian::Fail {message} {
    return -code error -errorcode [list GORSE TIAN] "tian: $message"
}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
# One file holds, for every frequency, the probe's driver-side voltage and the
# current from driver to load side, first with the voltage probe excited and
# then with the current probe excited: frequency, then real and imaginary parts
# of vx1 ix1 vx2 ix2 (wrdata order, one header line).

proc ::gorse::tian::Read {file} {
    variable min_rows

    if {[catch {::gorse::wrdata::rows $file 9 $min_rows} rows]} {
        Fail $rows
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# With A = vx1, B = ix1, C = vx2, D = ix2, the return ratio is
# T = (2 (A D - B C) - A + D) / (2 (B C - A D) + A - D + 1),
# positive at low frequency for a negative-feedback loop.

proc ::gorse::tian::Product {re1 im1 re2 im2} {
    list [expr {$re1 * $re2 - $im1 * $im2}] [expr {$re1 * $im2 + $im1 * $re2}]
}

proc ::gorse::tian::loop_gain {row} {
    lassign $row frequency are aim bre bim cre cim dre dim
    lassign [Product $are $aim $dre $dim] adre adim
    lassign [Product $bre $bim $cre $cim] bcre bcim
    set dre_ad_bc [expr {$adre - $bcre}]
    set dim_ad_bc [expr {$adim - $bcim}]
    set nre [expr {2 * $dre_ad_bc - $are + $dre}]
    set nim [expr {2 * $dim_ad_bc - $aim + $dim}]
    set mre [expr {-2 * $dre_ad_bc + $are - $dre + 1}]
    set mim [expr {-2 * $dim_ad_bc + $aim - $dim}]
    set size [expr {$mre * $mre + $mim * $mim}]
    if {$size == 0} {
        Fail "loop gain is infinite at $frequency Hz"
    }
    list $frequency [expr {($nre * $mre + $nim * $mim) / $size}] \
                    [expr {($nim * $mre - $nre * $mim) / $size}]
}

# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
# The phase is unwrapped from the lowest frequency, where a stable loop sits
# near 0 degrees. Each fall of |T| through one is interpolated on a log
# frequency axis, and the smallest margin over all such crossings is kept.

proc ::gorse::tian::margin {file} {
    set pi [expr {acos(-1)}]
    set points {}
    set last_phase {}
    foreach row [Read $file] {
        lassign [loop_gain $row] frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last_phase ne ""} {
            while {$phase - $last_phase > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $last_phase < -180} { set phase [expr {$phase + 360}] }
        }
        set last_phase $phase
        lappend points [list $frequency $magnitude $phase]
    }

    lassign [lindex $points 0] frequency magnitude phase
    if {abs($phase) > 90} {
        Fail "$file: loop gain is not positive at $frequency Hz (phase $phase degrees)"
    }
    if {$magnitude <= 1} {
        Fail "$file: loop gain $magnitude is below one at $frequency Hz"
    }

    set result {}
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before f1 m1 p1
        lassign $after f2 m2 p2
        if {$m1 >= 1 && $m2 < 1} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set crossing [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set pm [expr {180.0 + $p1 + $share * ($p2 - $p1)}]
            if {$result eq "" || $pm < [lindex $result 0]} {
                set result [list $pm $crossing]
            }
        }
    }
    if {$result eq ""} {
        Fail "$file: loop gain never falls through one"
    }
    return $result
}

# Smallest margin over several runs, with the run that gave it.
proc ::gorse::tian::worst {files} {
    if {[llength $files] == 0} {
        Fail "no probe runs to read"
    }
    set result {}
    foreach file $files {
        lassign [margin $file] pm crossing
        if {$result eq "" || $pm < [lindex $result 0]} {
            set result [list $pm $crossing $file]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Bench post step
# ------------------------------------------------------------------------------
# Reads every tian_*.txt that the deck wrote into its run folder and prints
# each margin and the worst one as pm_deg. A cmrr_NAME.txt beside them is
# printed as NAME_cmrr_db.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] cmrr.tcl]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "tian: SIGNOFF_DIR is not set"
        exit 1
    }
    set files [lsort [glob -nocomplain -directory $::env(SIGNOFF_DIR) tian_*.txt]]
    set cmrr_files [lsort [glob -nocomplain -directory $::env(SIGNOFF_DIR) cmrr_*.txt]]
    if {[catch {
        foreach file $files {
            lassign [::gorse::tian::margin $file] pm crossing
            set name [string range [file rootname [file tail $file]] 5 end]
            puts [format "pm_%s_deg = %.2f" $name $pm]
            puts [format "crossover_%s_khz = %.2f" $name [expr {$crossing / 1e3}]]
        }
        lassign [::gorse::tian::worst $files] pm crossing
        puts [format "pm_deg = %.2f" $pm]

        foreach file $cmrr_files {
            lassign [::gorse::cmrr::measure $file] cmrr
            set name [string range [file rootname [file tail $file]] 5 end]
            puts [format "%s_cmrr_db = %.2f" $name $cmrr]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
