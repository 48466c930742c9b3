# ==============================================================================
# channels.tcl   model channel runs and the supply transfer fit
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] benches wrdata.tcl]

namespace eval ::gorse::channels {
    namespace export run fit_supply section_transfer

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

# ------------------------------------------------------------------------------
# Supply transfer fit
# ------------------------------------------------------------------------------
# The transfer from VDD to VOUT is fitted as a rational function by vector
# fitting (B. Gustavsen and A. Semlyen, Rational approximation of frequency
# domain responses by vector fitting, IEEE Trans. Power Delivery, 1999), with
# each sample weighted by its inverse magnitude so that the fit holds in
# relative terms from the flat low end to the peak. The fit is then split
# into second-order sections with their DC gain removed, because the static
# supply terms of the model already carry the DC change.

# complex numbers as {real imaginary}
proc ::gorse::channels::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc ::gorse::channels::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Least squares by Householder QR, with the columns scaled to unit length.
# A column that carries nothing gets a zero.
proc ::gorse::channels::least_squares {matrix vector} {
    set rows    [llength $matrix]
    set columns [llength [lindex $matrix 0]]
    set scales {}
    for {set j 0} {$j < $columns} {incr j} {
        set sum 0.0
        foreach row $matrix {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        lappend scales [expr {$sum > 0.0 ? 1.0 / sqrt($sum) : 1.0}]
    }
    set i 0
    foreach row $matrix value $vector {
        set j 0
        foreach element $row scale $scales {
            set a($i,$j) [expr {$element * $scale}]
            incr j
        }
        set b($i) $value
        incr i
    }

    for {set k 0} {$k < $columns} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set norm [expr {$norm + $a($i,$k) ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} continue
        set alpha [expr {$a($k,$k) > 0.0 ? -$norm : $norm}]
        set v($k) [expr {$a($k,$k) - $alpha}]
        set length [expr {$v($k) ** 2}]
        for {set i [expr {$k + 1}]} {$i < $rows} {incr i} {
            set v($i) $a($i,$k)
            set length [expr {$length + $v($i) ** 2}]
        }
        if {$length == 0.0} continue
        for {set j $k} {$j < $columns} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $rows} {incr i} {
                set dot [expr {$dot + $v($i) * $a($i,$j)}]
            }
            set factor [expr {2.0 * $dot / $length}]
            for {set i $k} {$i < $rows} {incr i} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $v($i)}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set dot [expr {$dot + $v($i) * $b($i)}]
        }
        set factor [expr {2.0 * $dot / $length}]
        for {set i $k} {$i < $rows} {incr i} {
            set b($i) [expr {$b($i) - $factor * $v($i)}]
        }
    }

    set largest 0.0
    for {set k 0} {$k < $columns} {incr k} {
        set largest [expr {max($largest, abs($a($k,$k)))}]
    }
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum $b($k)
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - $a($k,$j) * $x($j)}]
        }
        if {abs($a($k,$k)) <= 1e-13 * $largest} {
            set x($k) 0.0
        } else {
            set x($k) [expr {$sum / $a($k,$k)}]
        }
    }
    set result {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend result [expr {$x($k) * [lindex $scales $k]}]
    }
    return $result
}

# Eigenvalues of a small real matrix, given as a list of rows, as a list of
# {real imaginary}. Reduction to Hessenberg form by elimination, then the
# shifted QR iteration (after W. H. Press et al., Numerical Recipes in C,
# 2nd edition, section 11.6).
proc ::gorse::channels::eigenvalues {matrix} {
    set n [llength $matrix]
    for {set i 1} {$i <= $n} {incr i} {
        for {set j 1} {$j <= $n} {incr j} {
            set a($i,$j) [expr {double([lindex $matrix $i-1 $j-1])}]
        }
    }

    # Hessenberg form
    for {set m 2} {$m < $n} {incr m} {
        set x 0.0
        set i $m
        for {set j $m} {$j <= $n} {incr j} {
            if {abs($a($j,[expr {$m - 1}])) > abs($x)} {
                set x $a($j,[expr {$m - 1}])
                set i $j
            }
        }
        if {$i != $m} {
            for {set j [expr {$m - 1}]} {$j <= $n} {incr j} {
                set swap $a($i,$j); set a($i,$j) $a($m,$j); set a($m,$j) $swap
            }
            for {set j 1} {$j <= $n} {incr j} {
                set swap $a($j,$i); set a($j,$i) $a($j,$m); set a($j,$m) $swap
            }
        }
        if {$x != 0.0} {
            for {set i [expr {$m + 1}]} {$i <= $n} {incr i} {
                set y $a($i,[expr {$m - 1}])
                if {$y != 0.0} {
                    set y [expr {$y / $x}]
                    set a($i,[expr {$m - 1}]) $y
                    for {set j $m} {$j <= $n} {incr j} {
                        set a($i,$j) [expr {$a($i,$j) - $y * $a($m,$j)}]
                    }
                    for {set j 1} {$j <= $n} {incr j} {
                        set a($j,$m) [expr {$a($j,$m) + $y * $a($j,$i)}]
                    }
                }
            }
        }
    }
    for {set i 3} {$i <= $n} {incr i} {
        for {set j 1} {$j < $i - 1} {incr j} {
            set a($i,$j) 0.0
        }
    }

    # shifted QR
    set norm 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j [expr {max($i - 1, 1)}]} {$j <= $n} {incr j} {
            set norm [expr {$norm + abs($a($i,$j))}]
        }
    }
    set nn $n
    set t 0.0
    while {$nn >= 1} {
        set its 0
        while 1 {
            for {set l $nn} {$l >= 2} {incr l -1} {
                set s [expr {abs($a([expr {$l - 1}],[expr {$l - 1}])) + abs($a($l,$l))}]
                if {$s == 0.0} { set s $norm }
                if {abs($a($l,[expr {$l - 1}])) + $s == $s} {
                    set a($l,[expr {$l - 1}]) 0.0
                    break
                }
            }
            set x $a($nn,$nn)
            if {$l == $nn} {
                set wr($nn) [expr {$x + $t}]
                set wi($nn) 0.0
                incr nn -1
            } else {
                set y $a([expr {$nn - 1}],[expr {$nn - 1}])
                set w [expr {$a($nn,[expr {$nn - 1}]) * $a([expr {$nn - 1}],$nn)}]
                if {$l == $nn - 1} {
                    set p [expr {0.5 * ($y - $x)}]
                    set q [expr {$p * $p + $w}]
                    set z [expr {sqrt(abs($q))}]
                    set x [expr {$x + $t}]
                    if {$q >= 0.0} {
                        set z [expr {$p + ($p >= 0.0 ? $z : -$z)}]
                        set wr([expr {$nn - 1}]) [expr {$x + $z}]
                        set wr($nn) [expr {$x + $z}]
                        if {$z != 0.0} { set wr($nn) [expr {$x - $w / $z}] }
                        set wi([expr {$nn - 1}]) 0.0
                        set wi($nn) 0.0
                    } else {
                        set wr([expr {$nn - 1}]) [expr {$x + $p}]
                        set wr($nn) [expr {$x + $p}]
                        set wi([expr {$nn - 1}]) [expr {-$z}]
                        set wi($nn) $z
                    }
                    incr nn -2
                } else {
                    if {$its == 60} {
                        error "no convergence of the QR iteration"
                    }
                    if {$its == 10 || $its == 20} {
                        set t [expr {$t + $x}]
                        for {set i 1} {$i <= $nn} {incr i} {
                            set a($i,$i) [expr {$a($i,$i) - $x}]
                        }
                        set s [expr {abs($a($nn,[expr {$nn - 1}])) + abs($a([expr {$nn - 1}],[expr {$nn - 2}]))}]
                        set x [expr {0.75 * $s}]
                        set y $x
                        set w [expr {-0.4375 * $s * $s}]
                    }
                    incr its
                    for {set m [expr {$nn - 2}]} {$m >= $l} {incr m -1} {
                        set z $a($m,$m)
                        set r [expr {$x - $z}]
                        set s [expr {$y - $z}]
                        set p [expr {($r * $s - $w) / $a([expr {$m + 1}],$m) + $a($m,[expr {$m + 1}])}]
                        set q [expr {$a([expr {$m + 1}],[expr {$m + 1}]) - $z - $r - $s}]
                        set r $a([expr {$m + 2}],[expr {$m + 1}])
                        set s [expr {abs($p) + abs($q) + abs($r)}]
                        set p [expr {$p / $s}]
                        set q [expr {$q / $s}]
                        set r [expr {$r / $s}]
                        if {$m == $l} break
                        set u [expr {abs($a($m,[expr {$m - 1}])) * (abs($q) + abs($r))}]
                        set v [expr {abs($p) * (abs($a([expr {$m - 1}],[expr {$m - 1}])) + abs($z)
                                                + abs($a([expr {$m + 1}],[expr {$m + 1}])))}]
                        if {$u + $v == $v} break
                    }
                    for {set i [expr {$m + 2}]} {$i <= $nn} {incr i} {
                        set a($i,[expr {$i - 2}]) 0.0
                        if {$i != $m + 2} { set a($i,[expr {$i - 3}]) 0.0 }
                    }
                    for {set k $m} {$k <= $nn - 1} {incr k} {
                        if {$k != $m} {
                            set p $a($k,[expr {$k - 1}])
                            set q $a([expr {$k + 1}],[expr {$k - 1}])
                            set r 0.0
                            if {$k != $nn - 1} { set r $a([expr {$k + 2}],[expr {$k - 1}]) }
                            set x [expr {abs($p) + abs($q) + abs($r)}]
                            if {$x != 0.0} {
                                set p [expr {$p / $x}]
                                set q [expr {$q / $x}]
                                set r [expr {$r / $x}]
                            }
                        }
                        set s [expr {sqrt($p * $p + $q * $q + $r * $r)}]
                        if {$p < 0.0} { set s [expr {-$s}] }
                        if {$s != 0.0} {
                            if {$k == $m} {
                                if {$l != $m} {
                                    set a($k,[expr {$k - 1}]) [expr {-$a($k,[expr {$k - 1}])}]
                                }
                            } else {
                                set a($k,[expr {$k - 1}]) [expr {-$s * $x}]
                            }
                            set p [expr {$p + $s}]
                            set x [expr {$p / $s}]
                            set y [expr {$q / $s}]
                            set z [expr {$r / $s}]
                            set q [expr {$q / $p}]
                            set r [expr {$r / $p}]
                            for {set j $k} {$j <= $nn} {incr j} {
                                set p [expr {$a($k,$j) + $q * $a([expr {$k + 1}],$j)}]
                                if {$k != $nn - 1} {
                                    set p [expr {$p + $r * $a([expr {$k + 2}],$j)}]
                                    set a([expr {$k + 2}],$j) [expr {$a([expr {$k + 2}],$j) - $p * $z}]
                                }
                                set a([expr {$k + 1}],$j) [expr {$a([expr {$k + 1}],$j) - $p * $y}]
                                set a($k,$j) [expr {$a($k,$j) - $p * $x}]
                            }
                            set last [expr {min($nn, $k + 3)}]
                            for {set i $l} {$i <= $last} {incr i} {
                                set p [expr {$x * $a($i,$k) + $y * $a($i,[expr {$k + 1}])}]
                                if {$k != $nn - 1} {
                                    set p [expr {$p + $z * $a($i,[expr {$k + 2}])}]
                                    set a($i,[expr {$k + 2}]) [expr {$a($i,[expr {$k + 2}]) - $p * $r}]
                                }
                                set a($i,[expr {$k + 1}]) [expr {$a($i,[expr {$k + 1}]) - $p * $q}]
                                set a($i,$k) [expr {$a($i,$k) - $p}]
                            }
                        }
                    }
                }
            }
            if {$nn < 1 || $l >= $nn - 1} break
        }
    }
    set result {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend result [list $wr($i) $wi($i)]
    }
    return $result
}

# Basis of the fit at one complex frequency: 1/(s - a) for a real pole, and
# 1/(s - a) + 1/(s - a*) and j/(s - a) - j/(s - a*) for a pair, which is
# listed once with its positive imaginary part.
proc ::gorse::channels::basis {poles s} {
    set result {}
    foreach pole $poles {
        lassign $pole real imaginary
        set first [complex_divide {1.0 0.0} [list [expr {[lindex $s 0] - $real}] [expr {[lindex $s 1] - $imaginary}]]]
        if {$imaginary == 0.0} {
            lappend result $first
        } else {
            set second [complex_divide {1.0 0.0} [list [expr {[lindex $s 0] - $real}] [expr {[lindex $s 1] + $imaginary}]]]
            lappend result [list [expr {[lindex $first 0] + [lindex $second 0]}] \
                                 [expr {[lindex $first 1] + [lindex $second 1]}]]
            lappend result [list [expr {-[lindex $first 1] + [lindex $second 1]}] \
                                 [expr {[lindex $first 0] - [lindex $second 0]}]]
        }
    }
    return $result
}

# Poles from the eigenvalues, each moved into the left half plane and each
# pair listed once.
proc ::gorse::channels::stable_poles {values} {
    set poles {}
    foreach value $values {
        lassign $value real imaginary
        set real [expr {-abs($real)}]
        if {abs($imaginary) <= 1e-9 * hypot($real, $imaginary)} {
            lappend poles [list $real 0.0]
        } elseif {$imaginary > 0.0} {
            lappend poles [list $real $imaginary]
        }
    }
    return [lsort -real -index 0 -decreasing $poles]
}

# One fit of the given even order at frequencies normalized to one scale.
# Returns the poles, the real unknowns of their residues, the constant and
# the weighted rms of the relative error.
# Real and imaginary rows of the weighted partial fractions at one
# frequency, with the constant term last.
proc ::gorse::channels::weighted_rows {terms weight} {
    set real_row {}
    set imaginary_row {}
    foreach term $terms {
        lappend real_row      [expr {$weight * [lindex $term 0]}]
        lappend imaginary_row [expr {$weight * [lindex $term 1]}]
    }
    lappend real_row $weight
    lappend imaginary_row 0.0
    list $real_row $imaginary_row
}

proc ::gorse::channels::fit_order {omegas values order} {
    set low  [lindex $omegas 0]
    set high [lindex $omegas end]
    set poles {}
    for {set index 0} {$index < $order / 2} {incr index} {
        set beta [expr {$low * pow($high / $low, ($index + 0.5) / ($order / 2))}]
        lappend poles [list [expr {-$beta / 100.0}] $beta]
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, hypot([lindex $value 0], [lindex $value 1]))}]
    }
    set weights {}
    foreach value $values {
        lappend weights [expr {1.0 / max(hypot([lindex $value 0], [lindex $value 1]), 1e-6 * $largest)}]
    }

    # pole relocation
    for {set iteration 0} {$iteration < 12} {incr iteration} {
        set matrix {}
        set vector {}
        foreach omega $omegas value $values weight $weights {
            set terms [basis $poles [list 0.0 $omega]]
            lassign [weighted_rows $terms $weight] real_row imaginary_row
            foreach term $terms {
                set product [complex_multiply $value $term]
                lappend real_row      [expr {-$weight * [lindex $product 0]}]
                lappend imaginary_row [expr {-$weight * [lindex $product 1]}]
            }
            lappend matrix $real_row $imaginary_row
            lappend vector [expr {$weight * [lindex $value 0]}] [expr {$weight * [lindex $value 1]}]
        }
        set solution [least_squares $matrix $vector]
        set sigma [lrange $solution [expr {$order + 1}] end]

        # zeros of sigma, the eigenvalues of A - b c^T
        set state {}
        set input {}
        set index 0
        foreach pole $poles {
            lassign $pole real imaginary
            if {$imaginary == 0.0} {
                lappend state [list $index $index $real]
                lappend input 1.0
                incr index
            } else {
                lappend state [list $index $index $real] [list $index [expr {$index + 1}] $imaginary] \
                    [list [expr {$index + 1}] $index [expr {-$imaginary}]] \
                    [list [expr {$index + 1}] [expr {$index + 1}] $real]
                lappend input 2.0 0.0
                incr index 2
            }
        }
        set rows {}
        for {set i 0} {$i < $order} {incr i} {
            set row {}
            for {set j 0} {$j < $order} {incr j} {
                lappend row [expr {-[lindex $input $i] * [lindex $sigma $j]}]
            }
            lappend rows $row
        }
        foreach entry $state {
            lassign $entry i j value
            lset rows $i $j [expr {[lindex $rows $i $j] + $value}]
        }
        set poles [stable_poles [eigenvalues $rows]]
    }

    # residues at the final poles
    set matrix {}
    set vector {}
    foreach omega $omegas value $values weight $weights {
        lassign [weighted_rows [basis $poles [list 0.0 $omega]] $weight] real_row imaginary_row
        lappend matrix $real_row $imaginary_row
        lappend vector [expr {$weight * [lindex $value 0]}] [expr {$weight * [lindex $value 1]}]
    }
    set solution [least_squares $matrix $vector]
    set residues [lrange $solution 0 end-1]
    set constant [lindex $solution end]

    set sum 0.0
    foreach omega $omegas value $values weight $weights {
        set fitted [list $constant 0.0]
        foreach term [basis $poles [list 0.0 $omega]] residue $residues {
            lset fitted 0 [expr {[lindex $fitted 0] + $residue * [lindex $term 0]}]
            lset fitted 1 [expr {[lindex $fitted 1] + $residue * [lindex $term 1]}]
        }
        set sum [expr {$sum + ($weight * hypot([lindex $fitted 0] - [lindex $value 0],
                                               [lindex $fitted 1] - [lindex $value 1])) ** 2}]
    }
    dict create poles $poles residues $residues constant $constant \
        error [expr {sqrt($sum / [llength $omegas])}]
}

# Second-order sections of a fit, each as frequency, damping and the gains
# of s/w and s^2/w^2 over s^2/w^2 + 2 z s/w + 1, with the DC gain removed.
# Real poles are paired in order of frequency.
proc ::gorse::channels::sections {fit scale} {
    set pairs {}
    set reals {}
    set index 0
    foreach pole [dict get $fit poles] {
        lassign $pole real imaginary
        if {$imaginary == 0.0} {
            lappend reals [list [expr {-$real}] [lindex [dict get $fit residues] $index]]
            incr index
        } else {
            lassign [lrange [dict get $fit residues] $index $index+1] first second
            lappend pairs [list [expr {-2.0 * $real}] [expr {$real * $real + $imaginary * $imaginary}] \
                [expr {2.0 * $first}] [expr {-2.0 * ($first * $real + $second * $imaginary)}]]
            incr index 2
        }
    }
    set reals [lsort -real -index 0 $reals]
    foreach {one two} $reals {
        lassign $one omega_one residue_one
        lassign $two omega_two residue_two
        lappend pairs [list [expr {$omega_one + $omega_two}] [expr {$omega_one * $omega_two}] \
            [expr {$residue_one + $residue_two}] [expr {$residue_one * $omega_two + $residue_two * $omega_one}]]
    }

    set result {}
    foreach pair $pairs {
        lassign $pair alpha_1 alpha_0 beta_1 beta_0
        set omega [expr {sqrt($alpha_0)}]
        lappend result [dict create \
            frequency [expr {$omega * $scale / (2.0 * acos(-1))}] \
            damping   [expr {$alpha_1 / (2.0 * $omega)}] \
            first     [expr {$omega * ($alpha_0 * $beta_1 - $beta_0 * $alpha_1) / ($alpha_0 * $alpha_0)}] \
            second    [expr {-$beta_0 / $alpha_0}]]
    }
    return [lsort -real -index 1 $result]
}

# Transfer of the sections at one frequency in Hz, as {real imaginary}.
proc ::gorse::channels::section_transfer {sections frequency} {
    set total {0.0 0.0}
    foreach section $sections {
        set x [expr {$frequency / [dict get $section frequency]}]
        set numerator [list [expr {-[dict get $section second] * $x * $x}] \
                            [expr {[dict get $section first] * $x}]]
        set denominator [list [expr {1.0 - $x * $x}] [expr {2.0 * [dict get $section damping] * $x}]]
        set term [complex_divide $numerator $denominator]
        lset total 0 [expr {[lindex $total 0] + [lindex $term 0]}]
        lset total 1 [expr {[lindex $total 1] + [lindex $term 1]}]
    }
    return $total
}

# Fits orders 2 to 2 * count and keeps the lowest that stays within the
# given rms relative error, or else the best. The samples are rows of
# frequency in Hz, real and imaginary parts.
proc ::gorse::channels::fit_supply {samples count tolerance} {
    set frequencies [lmap row $samples {lindex $row 0}]
    set scale [expr {2.0 * acos(-1) * sqrt([lindex $frequencies 0] * [lindex $frequencies end])}]
    set omegas [lmap frequency $frequencies {expr {2.0 * acos(-1) * $frequency / $scale}}]
    set values [lmap row $samples {lrange $row 1 2}]
    set best {}
    for {set order 2} {$order <= 2 * $count} {incr order 2} {
        set fit [fit_order $omegas $values $order]
        dict set fit order $order
        if {$best eq {} || [dict get $fit error] < [dict get $best error]} {
            set best $fit
        }
        if {[dict get $fit error] <= $tolerance} break
    }
    dict set best sections [sections $best $scale]
    return $best
}

package provide gorse::channels 1.0
