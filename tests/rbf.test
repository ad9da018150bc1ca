package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Lists of numbers equal to within 1e-9, relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]
                || abs($have - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc flat {nested} {
    concat {*}$nested
}

# GENERATOR

# Park and Miller give 1043618065 as the state after 10000 draws from 1
test rbf-uniform-check-value {the minimal standard generator's published check value} -body {
    set state 1
    set first [balvane::rbf::uniform state]
    for {set count 1} {$count < 10000} {incr count} {
        balvane::rbf::uniform state
    }
    list [expr {$first == 16807 / 2147483647.0}] $state
} -result {1 1043618065}

test rbf-seed-repeatable {a seed gives the same draws every time, another seed others} -body {
    set draws {}
    foreach value {5 5 6} {
        set state [balvane::rbf::seed $value]
        lappend draws [lmap count {1 2 3 4} {balvane::rbf::uniform state}]
    }
    list [expr {[lindex $draws 0] eq [lindex $draws 1]}] [expr {[lindex $draws 0] eq [lindex $draws 2]}]
} -result {1 0}

test rbf-uniform-range {every draw lies strictly between 0 and 1} -body {
    set state [balvane::rbf::seed 1]
    set outside 0
    for {set count 0} {$count < 2000} {incr count} {
        set value [balvane::rbf::uniform state]
        if {!($value > 0.0 && $value < 1.0)} {
            incr outside
        }
    }
    set outside
} -result 0

test rbf-seed-bad {a seed that is not a positive integer fails} -body {
    list [failure {balvane::rbf::seed 0}] [failure {balvane::rbf::seed -1}] \
        [failure {balvane::rbf::seed x}] [failure {balvane::rbf::seed 1.5}] \
        [expr {[balvane::rbf::seed 1] > 0}]
} -result {{rbf: seed '0' is not a positive integer} {rbf: seed '-1' is not a positive integer}\
    {rbf: seed 'x' is not a positive integer} {rbf: seed '1.5' is not a positive integer} 1}

test rbf-uniform-bad-state {a generator state outside 1 to 2^31 - 2 fails} -body {
    set zero 0
    set top 2147483647
    set text x
    list [failure {balvane::rbf::uniform zero}] [failure {balvane::rbf::uniform top}] \
        [failure {balvane::rbf::uniform text}]
} -result {{rbf: generator state '0' is not an integer from 1 to 2147483646}\
    {rbf: generator state '2147483647' is not an integer from 1 to 2147483646}\
    {rbf: generator state 'x' is not an integer from 1 to 2147483646}}

# CHOLESKY AND SOLVE

# 4 2 1 / 2 5 3 / 1 3 6 has determinant 67, and by Cramer's rule the right
# side 1 2 3 gives x = 6/67, 7/67, 29/67.
test rbf-solve-hand {a 3 by 3 system solved by hand} -body {
    balvane::rbf::solve {{4 2 1} {2 5 3} {1 3 6}} {1 2 3}
} -match near -result [list [expr {6 / 67.0}] [expr {7 / 67.0}] [expr {29 / 67.0}]]

# The same system with its unknowns numbered the other way round
test rbf-solve-reversed {the system with rows and columns reversed} -body {
    balvane::rbf::solve {{6 3 1} {3 5 2} {1 2 4}} {3 2 1}
} -match near -result [list [expr {29 / 67.0}] [expr {7 / 67.0}] [expr {6 / 67.0}]]

# 4 2 / 2 5 = L L' with L = 2 0 / 1 2
test rbf-cholesky-hand {a 2 by 2 factor by hand} -body {
    flat [balvane::rbf::cholesky {{4 2} {2 5}}]
} -match near -result {2 0 1 2}

test rbf-solve-singular {a singular matrix fails} -body {
    failure {balvane::rbf::solve {{1 2} {2 4}} {1 1}}
} -match glob -result "rbf: cholesky: *singular*column 1*"

test rbf-solve-unsymmetric {an unsymmetric matrix fails} -body {
    list [failure {balvane::rbf::solve {{4 1} {2 5}} {1 1}}] \
        [failure {balvane::rbf::cholesky {{4 1} {2 5}}}]
} -match glob -result {{rbf: cholesky: the matrix is not symmetric at (1, 0)*} {rbf: cholesky: the matrix is not symmetric at (1, 0): 2 against 1}}

test rbf-solve-garbled {a garbled entry or right-hand value fails} -body {
    list [failure {balvane::rbf::solve {{4 x} {x 5}} {1 1}}] \
        [failure {balvane::rbf::solve {{4 1} {1 5}} {1 x}}] \
        [failure {balvane::rbf::solve {{4 1} {1}} {1 1}}] \
        [failure {balvane::rbf::solve {} {}}]
} -result {{rbf: solve: row 0 holds 'x', which is not a number} {rbf: solve: right-hand value 'x' is not a number}\
    {rbf: solve: row 1 has 1 entries, not 2} {rbf: solve: empty matrix}}

test rbf-solve-rhs-length {a right-hand side of the wrong length fails} -body {
    list [failure {balvane::rbf::solve {{4 1} {1 5}} {1 2 3}}] \
        [failure {balvane::rbf::solve {{4 1} {1 5}} {1}}]
} -result {{rbf: solve: 3 right-hand values for 2 unknowns} {rbf: solve: 1 right-hand values for 2 unknowns}}

test rbf-solve-negative-diagonal {a matrix with a negative diagonal entry fails} -body {
    failure {balvane::rbf::solve {{4 1} {1 -5}} {1 1}}
} -result {rbf: solve: diagonal entry 1 is -5, so the matrix is singular or not positive definite}

# Diagonals 4e-3 and 9e3 with an off-diagonal of 6r scale to 1 r / r 1, whose
# second pivot is 1 - r^2. The right side sqrt(4e-3) sqrt(9e3) scales to 1 1,
# so y = 1/(1 + r) in both entries and x = y / sqrt(diagonal). The answer is
# read to 1e-3 only, because the rounding of the off-diagonal entry moves a
# pivot of 1.5e-12 by about 1e-4 of itself.
proc pivot_system {pivot swapped} {
    set r [expr {sqrt(1.0 - $pivot)}]
    set small 4e-3
    set large 9e3
    set cross [expr {$r * sqrt($small * $large)}]
    set solution [list [expr {1.0 / (sqrt($small) * (1.0 + $r))}] [expr {1.0 / (sqrt($large) * (1.0 + $r))}]]
    set matrix [list [list $small $cross] [list $cross $large]]
    set rhs [list [expr {sqrt($small)}] [expr {sqrt($large)}]]
    if {$swapped} {
        set matrix [list [list $large $cross] [list $cross $small]]
        set rhs [lreverse $rhs]
        set solution [lreverse $solution]
    }
    if {[catch {balvane::rbf::solve $matrix $rhs} x]} {
        return $x
    }
    foreach have $x want $solution {
        if {abs($have / $want - 1.0) > 1e-3} {
            return "solution $x, not $solution"
        }
    }
    return solved
}

test rbf-solve-pivot-floor {pivots either side of the floor, with either diagonal first} -body {
    set floor $balvane::rbf::singular
    list [pivot_system [expr {1.5 * $floor}] 0] [pivot_system [expr {1.5 * $floor}] 1] \
        [pivot_system [expr {0.5 * $floor}] 0] [pivot_system [expr {0.5 * $floor}] 1]
} -match glob -result {solved solved {rbf: cholesky: *singular* at column 1 *} {rbf: cholesky: *singular* at column 1 *}}

# MEAN SQUARE ERROR

# One centre at 0.5 0.2 with dilation b = 0.3/sqrt(2 ln 2), so that the
# Gaussian is 1 on the centre, 1/2 at a distance of 0.3 and 1/16 at 0.6.
# Coefficients: 2.0 for the Gaussian, 0.1 constant, 0.3 on v(k), -0.2 on
# v(k-1).
#   0.5  0.2   2    + 0.1 + 0.15  - 0.04  = 2.21
#   0.5  0.5   1    + 0.1 + 0.15  - 0.1   = 1.15
#   0.86 0.68  1/8  + 0.1 + 0.258 - 0.136 = 0.347
# Targets 2.01 1.25 0.147 leave errors 0.2 -0.1 0.2, so the MSE is 0.09/3.
set model [dict create centres {{0.5 0.2}} dilation [expr {0.3 / sqrt(2.0 * log(2.0))}] \
    coefficients {2.0 0.1 0.3 -0.2}]
set samples {{0.5 0.2} {0.5 0.5} {0.86 0.68}}

test rbf-value-hand {model values at three samples by hand} -body {
    lmap point $samples {balvane::rbf::value $model $point}
} -match near -result {2.21 1.15 0.347}

test rbf-mse-hand {MSE of three samples by hand} -body {
    balvane::rbf::mse $model $samples {2.01 1.25 0.147}
} -match near -result 0.03

test rbf-mse-lengths {mismatched points and targets fail} -body {
    list [failure {balvane::rbf::mse $model $samples {2.01 1.25}}] \
        [failure {balvane::rbf::mse $model [lrange $samples 0 1] {2.01 1.25 0.147}}]
} -result {{rbf: mse: 3 points and 2 targets} {rbf: mse: 2 points and 3 targets}}

test rbf-mse-garbled {a garbled target or point fails} -body {
    list [failure {balvane::rbf::mse $model $samples {2.01 x 0.147}}] \
        [failure {balvane::rbf::mse $model {{0.5 0.2} {0.5 y} {0.86 0.68}} {2.01 1.25 0.147}}] \
        [failure {balvane::rbf::mse $model {} {}}]
} -result {{rbf: mse: target 'x' is not a number} {rbf: mse: point 1 holds 'y', which is not a number}\
    {rbf: mse holds no points}}

# LEAST SQUARES

proc planted {count} {
    set state [balvane::rbf::seed 11]
    set model [dict create centres {{0.5 0.5} {1.2 0.3}} dilation 0.4 coefficients {0.3 -0.15 0.1 -0.2 0.05}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [list [expr {1.8 * [balvane::rbf::uniform state]}] [expr {1.8 * [balvane::rbf::uniform state]}]]
    }
    list $model $points [lmap point $points {balvane::rbf::value $model $point}]
}

test rbf-coefficients-planted {noiseless targets of a known model give its coefficients back} -body {
    lassign [planted 30] model points targets
    set found [balvane::rbf::coefficients [dict get $model centres] 0.4 $points $targets]
    lmap have $found want [dict get $model coefficients] {expr {abs($have - $want) < 1e-9}}
} -result {1 1 1 1 1}

test rbf-coefficients-count {five coefficients need five points} -body {
    lassign [planted 5] model points targets
    list [llength [balvane::rbf::coefficients [dict get $model centres] 0.4 $points $targets]] \
        [failure {balvane::rbf::coefficients [dict get $model centres] 0.4 [lrange $points 0 3] [lrange $targets 0 3]}] \
        [failure {balvane::rbf::coefficients [dict get $model centres] 0.4 $points [lrange $targets 0 3]}]
} -result {5 {rbf: coefficients: 4 points cannot fix 5 coefficients} {rbf: coefficients: 5 points and 4 targets}}

# K-MEANS

# Clusters of 4, 3 and 5 points with means 0.5 0.5, 11 1 and 1 11
set clusters {
    {0 0} {1 0} {0 1} {1 1}
    {10 0} {12 0} {11 3}
    {0 10} {2 10} {0 12} {2 12} {1 11}
}

proc sorted_centres {centres} {
    flat [lsort -real -index 0 $centres]
}

test rbf-kmeans-clusters {three separated clusters give their means} -body {
    sorted_centres [balvane::rbf::kmeans $clusters 3 1]
} -match near -result {0.5 0.5 1.0 11.0 11.0 1.0}

test rbf-kmeans-warm {a start from the centres of size 2 gives the same means} -body {
    set start [balvane::rbf::kmeans $clusters 2 1]
    list [llength $start] [near {0.5 0.5 1.0 11.0 11.0 1.0} [sorted_centres [balvane::rbf::kmeans $clusters 3 1 $start]]]
} -result {2 1}

test rbf-kmeans-same-seed {the same seed gives the same centres twice} -body {
    expr {[balvane::rbf::kmeans $clusters 3 7] eq [balvane::rbf::kmeans $clusters 3 7]}
} -result 1

test rbf-kmeans-one {one centre is the mean of every point} -body {
    flat [balvane::rbf::kmeans $clusters 1 1]
} -match near -result [list [expr {40 / 12.0}] 5.0]

test rbf-kmeans-few-distinct {fewer distinct points than centres fail} -body {
    list [failure {balvane::rbf::kmeans {{0 0} {0 0} {1 1} {1 1}} 3 1}] \
        [failure {balvane::rbf::kmeans {{0 0} {0.0 0} {1 1} {1.0 1}} 3 1}] \
        [llength [balvane::rbf::kmeans {{0 0} {0 0} {1 1} {1 1}} 2 1]]
} -match glob -result {{rbf: kmeans: 2 distinct points cannot place 3 centres} {rbf: kmeans: *} 2}

test rbf-kmeans-garbled {an empty set, a garbled point and a bad size fail} -body {
    list [failure {balvane::rbf::kmeans {} 3 1}] \
        [failure {balvane::rbf::kmeans {{0 0} {1 x} {2 2}} 2 1}] \
        [failure {balvane::rbf::kmeans {{0 0} {1} {2 2}} 2 1}] \
        [failure {balvane::rbf::kmeans $clusters 0 1}] \
        [failure {balvane::rbf::kmeans $clusters 2 1 {{0 0} {1 1} {2 2}}}]
} -result {{rbf: kmeans holds no points} {rbf: kmeans: point 1 holds 'x', which is not a number}\
    {rbf: kmeans: point 1 has 1 coordinates, not 2} {rbf: kmeans: size '0' is not a positive integer}\
    {rbf: kmeans: 3 starting centres for a size of 2}}

# DILATION

# From 1 1 the points lie at squared distances 25, 10, 1 and 0, so the RMS
# distance is sqrt(36/4) = 3. Their mean distance would be 2.29.
test rbf-dilation-one {one centre takes the RMS distance of the regressors} -body {
    balvane::rbf::dilation {{1 1}} {{4 5} {4 2} {2 1} {1 1}}
} -match near -result 3.0

# Nearest neighbours 3, 3 and 4: median 3, width 4.5
test rbf-dilation-three {three centres take 1.5 times the median nearest distance} -body {
    balvane::rbf::dilation {{3 4} {0 0} {3 0}} {{0 0}}
} -match near -result 4.5

# On a line at 0, 1, 3, 7: nearest 1, 1, 2, 4, median 1.5, width 2.25.
# At 0, 1, 3, 7, 15 the nearest are 1, 1, 2, 4, 8, median 2, width 3.
test rbf-dilation-even-odd {an even count takes the mean of the middle two} -body {
    list [balvane::rbf::dilation {{7 0} {0 0} {3 0} {1 0}} {{0 0}}] \
        [balvane::rbf::dilation {{15 0} {7 0} {0 0} {3 0} {1 0}} {{0 0}}]
} -match near -result {2.25 3.0}

# Two coincident centres have a nearest distance of 0 each. With one more
# centre the median is 0 and no width is left, which must fail. With two more
# at 3 0 and 3 4 the nearest are 0 0 3 4 and the median 1.5, and with 10 0
# added they are 0 0 3 4 7 and the median 3.
test rbf-dilation-coincident {coincident centres} -body {
    list [failure {balvane::rbf::dilation {{0 0} {0 0} {3 0}} {{0 0}}}] \
        [balvane::rbf::dilation {{0 0} {0 0} {3 0} {3 4}} {{0 0}}] \
        [balvane::rbf::dilation {{0 0} {0 0} {3 0} {3 4} {10 0}} {{0 0}}]
} -result {{rbf: dilation: the centres give a width of 0.0} 2.25 4.5}

test rbf-dilation-none {no centres, or one centre with no regressors, fail} -body {
    list [failure {balvane::rbf::dilation {} {{0 0}}}] [failure {balvane::rbf::dilation {{0 0}} {}}] \
        [failure {balvane::rbf::dilation {{0 0}} {{0 0}}}]
} -result {{rbf: dilation: no centres} {rbf: dilation holds no points} {rbf: dilation: the centres give a width of 0.0}}

# SIZE SWEEP

# A tilted plane with a Gaussian bump and uniform noise of 0.02 V peak to
# peak, drawn from the generator
proc synthetic {seed count} {
    set state [balvane::rbf::seed $seed]
    set points {}
    set targets {}
    for {set index 0} {$index < $count} {incr index} {
        set now [expr {1.8 * [balvane::rbf::uniform state]}]
        set before [expr {1.8 * [balvane::rbf::uniform state]}]
        set noise [expr {0.02 * ([balvane::rbf::uniform state] - 0.5)}]
        lappend points [list $now $before]
        lappend targets [expr {0.02 * $now - 0.01 * $before
            + 0.05 * exp(-(($now - 0.9) ** 2 + ($before - 0.9) ** 2) / 0.18) + $noise}]
    }
    list $points $targets
}

test rbf-sweep-rule {the smallest size within 10% of the best, read from the table} -setup {
    set saved $balvane::rbf::sizes
    set balvane::rbf::sizes {1 4 7 10}
} -body {
    lassign [synthetic 3 300] points targets
    set swept [balvane::rbf::sweep $points $targets [synthetic 4 100] 1]
    set table [dict get $swept table]
    set best [tcl::mathfunc::min {*}[lmap row $table {lindex $row 1}]]
    set best_size [lindex [lsearch -inline -index 1 -exact -real $table $best] 0]
    set rule ""
    foreach row $table {
        if {$rule eq "" && [lindex $row 1] <= 1.1 * $best} {
            set rule [lindex $row 0]
        }
    }
    set model [dict get $swept model]
    list [lmap row $table {lindex $row 0}] $best_size [dict get $swept size] \
        [expr {$rule == [dict get $swept size] && $rule < $best_size}] \
        [llength [dict get $model centres]] [llength [dict get $model coefficients]] \
        [near [lindex [lsearch -inline -index 0 $table $rule] 1] [balvane::rbf::mse $model $points $targets]]
} -cleanup {
    set balvane::rbf::sizes $saved
} -result {{1 4 7 10} 10 7 1 7 10 1}

test rbf-sweep-garbled {a garbled validation record fails} -setup {
    set saved $balvane::rbf::sizes
    set balvane::rbf::sizes {1 2}
} -body {
    lassign [synthetic 3 40] points targets
    lassign [synthetic 4 10] check_points check_targets
    list [failure {balvane::rbf::sweep $points $targets [list $check_points [lrange $check_targets 1 end]] 1}] \
        [failure {balvane::rbf::sweep $points $targets [list $check_points [lreplace $check_targets 0 0 x]] 1}] \
        [failure {balvane::rbf::sweep {} {} [list $check_points $check_targets] 1}]
} -cleanup {
    set balvane::rbf::sizes $saved
} -result {{rbf: mse: 10 points and 9 targets} {rbf: mse: target 'x' is not a number} {rbf: sweep holds no points}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
