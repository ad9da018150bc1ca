namespace eval balvane::rbf {
    variable iterations 30              ;# k-means passes at most
    variable spread 1.5                 ;# dilation over the median nearest-neighbour distance
    variable sizes {1 2 3 4 5 6 7 8 9 10}
    variable tolerance 0.1              ;# the chosen size is within this share of the best MSE
    variable singular 1e-12             ;# pivot floor of the scaled normal equations
}

proc balvane::rbf::Fail {message} {
    return -code error -errorcode {BALVANE RBF} "rbf: $message"
}

proc balvane::rbf::Number {what value} {
    if {![string is double -strict $value] || [catch {expr {$value == $value}} same] || !$same} {
        Fail "$what '$value' is not a number"
    }
    return $value
}

# RANDOM NUMBERS

# Park and Miller's minimal standard generator, so that a seed gives the same
# draw on every host and Tcl version.
proc balvane::rbf::uniform {stateVar} {
    upvar 1 $stateVar state
    if {![string is entier -strict $state] || $state < 1 || $state >= 2147483647} {
        Fail "generator state '$state' is not an integer from 1 to 2147483646"
    }
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {$state / 2147483647.0}]
}

proc balvane::rbf::seed {value} {
    if {![string is entier -strict $value] || $value < 1} {
        Fail "seed '$value' is not a positive integer"
    }
    set state [expr {$value % 2147483646 + 1}]
    # the first draws of a small seed are small, so a few are spent
    for {set i 0} {$i < 8} {incr i} {
        uniform state
    }
    return $state
}

# GEOMETRY

proc balvane::rbf::Distance2 {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + ($x - $y) * ($x - $y)}]
    }
    return $sum
}

proc balvane::rbf::Points {what points} {
    if {![llength $points]} {
        Fail "$what holds no points"
    }
    set dimension [llength [lindex $points 0]]
    if {$dimension < 1} {
        Fail "$what: the first point is empty"
    }
    Rows $what $points $dimension point coordinates
    return $dimension
}

# Every row WIDTH numbers long; NAME and UNIT word the message
proc balvane::rbf::Rows {what rows width name unit} {
    set index 0
    foreach row $rows {
        if {[llength $row] != $width} {
            Fail "$what: $name $index has [llength $row] $unit, not $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                Fail "$what: $name $index holds '$value', which is not a number"
            }
        }
        incr index
    }
}

# Centre nearest to each point, and the squared distance to it
proc balvane::rbf::Assign {points centres} {
    set labels {}
    set distances {}
    foreach point $points {
        set best -1
        set least Inf
        set index 0
        foreach centre $centres {
            set d [Distance2 $point $centre]
            if {$d < $least} {
                set least $d
                set best $index
            }
            incr index
        }
        lappend labels $best
        lappend distances $least
    }
    list $labels $distances
}

# K-MEANS

# M centres of POINTS by Lloyd's passes. START holds centres of a smaller
# size to begin from, and each missing centre is drawn with a probability
# that grows with the squared distance to the centres already placed.
proc balvane::rbf::kmeans {points m seed {start {}}} {
    variable iterations
    set dimension [Points kmeans $points]
    if {![string is entier -strict $m] || $m < 1} {
        Fail "kmeans: size '$m' is not a positive integer"
    }
    set distinct [llength [lsort -unique $points]]
    if {$distinct < $m} {
        Fail "kmeans: $distinct distinct points cannot place $m centres"
    }
    if {[llength $start] > $m} {
        Fail "kmeans: [llength $start] starting centres for a size of $m"
    }
    set state [seed $seed]

    # Seeding
    set centres $start
    if {![llength $centres]} {
        set pick [expr {int([uniform state] * [llength $points])}]
        lappend centres [lindex $points $pick]
    }
    while {[llength $centres] < $m} {
        lassign [Assign $points $centres] - distances
        set total [tcl::mathop::+ 0.0 {*}$distances]
        if {$total <= 0} {
            Fail "kmeans: every point lies on a centre before $m are placed"
        }
        set target [expr {[uniform state] * $total}]
        set sum 0.0
        set index 0
        foreach d $distances {
            set sum [expr {$sum + $d}]
            if {$sum >= $target && $d > 0} {
                break
            }
            incr index
        }
        if {$index >= [llength $points]} {
            set index [lsearch -exact -real $distances [tcl::mathfunc::max {*}$distances]]
        }
        lappend centres [lindex $points $index]
    }

    # Lloyd's passes
    set labels {}
    for {set pass 0} {$pass < $iterations} {incr pass} {
        lassign [Assign $points $centres] next distances
        if {$next eq $labels} {
            break
        }
        set labels $next
        set sums [lrepeat $m [lrepeat $dimension 0.0]]
        set counts [lrepeat $m 0]
        foreach point $points label $labels {
            set sum [lindex $sums $label]
            lset sums $label [lmap s $sum x $point {expr {$s + $x}}]
            lset counts $label [expr {[lindex $counts $label] + 1}]
        }
        set moved {}
        for {set c 0} {$c < $m} {incr c} {
            set count [lindex $counts $c]
            if {$count == 0} {
                # an empty centre takes the point that lies farthest from its own
                set far [lsearch -exact -real $distances [tcl::mathfunc::max {*}$distances]]
                lappend moved [lindex $points $far]
                lset distances $far 0.0
            } else {
                lappend moved [lmap s [lindex $sums $c] {expr {$s / $count}}]
            }
        }
        set centres $moved
    }
    return $centres
}

# DILATION

# One dilation for every basis function: SPREAD times the median distance
# from a centre to its nearest neighbour. A single centre has no neighbour,
# so it takes the RMS distance of the regressors from it.
proc balvane::rbf::dilation {centres points} {
    variable spread
    set m [llength $centres]
    if {$m == 0} {
        Fail "dilation: no centres"
    }
    if {$m == 1} {
        Points dilation $points
        set sum 0.0
        set centre [lindex $centres 0]
        foreach point $points {
            set sum [expr {$sum + [Distance2 $point $centre]}]
        }
        set width [expr {sqrt($sum / [llength $points])}]
    } else {
        set nearest {}
        for {set i 0} {$i < $m} {incr i} {
            set least Inf
            for {set j 0} {$j < $m} {incr j} {
                if {$i != $j} {
                    set least [expr {min($least, [Distance2 [lindex $centres $i] [lindex $centres $j]])}]
                }
            }
            lappend nearest [expr {sqrt($least)}]
        }
        set nearest [lsort -real $nearest]
        set half [expr {$m / 2}]
        if {$m % 2} {
            set median [lindex $nearest $half]
        } else {
            set median [expr {([lindex $nearest $half-1] + [lindex $nearest $half]) / 2.0}]
        }
        set width [expr {$spread * $median}]
    }
    if {!($width > 0) || $width == Inf} {
        Fail "dilation: the centres give a width of $width"
    }
    return $width
}

# LINEAR ALGEBRA

proc balvane::rbf::Square {what matrix} {
    set n [llength $matrix]
    if {$n == 0} {
        Fail "$what: empty matrix"
    }
    Rows $what $matrix $n row entries
    return $n
}

# Lower factor L of a symmetric positive definite MATRIX, with L L' = MATRIX.
# The pivot floor is relative to the diagonal entry, and solve scales the
# matrix to a unit diagonal first, so that it means the same for columns of
# any size.
proc balvane::rbf::cholesky {matrix} {
    variable singular
    set n [Square cholesky $matrix]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set a [lindex $matrix $i $j]
            set b [lindex $matrix $j $i]
            if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
                Fail "cholesky: the matrix is not symmetric at ($i, $j): $a against $b"
            }
        }
    }
    set lower [lrepeat $n [lrepeat $n 0.0]]
    for {set j 0} {$j < $n} {incr j} {
        set sum [lindex $matrix $j $j]
        for {set k 0} {$k < $j} {incr k} {
            set sum [expr {$sum - [lindex $lower $j $k] ** 2}]
        }
        if {!($sum > $singular * abs([lindex $matrix $j $j])) || [lindex $matrix $j $j] <= 0} {
            Fail "cholesky: the matrix is singular or not positive definite at column $j (pivot $sum)"
        }
        set pivot [expr {sqrt($sum)}]
        lset lower $j $j $pivot
        for {set i [expr {$j + 1}]} {$i < $n} {incr i} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $lower $i $k] * [lindex $lower $j $k]}]
            }
            lset lower $i $j [expr {$sum / $pivot}]
        }
    }
    return $lower
}

# x with MATRIX x = RHS, MATRIX symmetric positive definite
proc balvane::rbf::solve {matrix rhs} {
    set n [Square solve $matrix]
    if {[llength $rhs] != $n} {
        Fail "solve: [llength $rhs] right-hand values for $n unknowns"
    }
    foreach value $rhs {
        Number "solve: right-hand value" $value
    }

    # Jacobi scaling
    set scale {}
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $matrix $i $i]
        if {!($d > 0)} {
            Fail "solve: diagonal entry $i is $d, so the matrix is singular or not positive definite"
        }
        lappend scale [expr {1.0 / sqrt($d)}]
    }
    set scaled {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {[lindex $matrix $i $j] * [lindex $scale $i] * [lindex $scale $j]}]
        }
        lappend scaled $row
    }
    set lower [cholesky $scaled]

    # Forward and back substitution
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set sum [expr {[lindex $rhs $i] * [lindex $scale $i]}]
        for {set k 0} {$k < $i} {incr k} {
            set sum [expr {$sum - [lindex $lower $i $k] * [lindex $y $k]}]
        }
        lappend y [expr {$sum / [lindex $lower $i $i]}]
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $lower $k $i] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $lower $i $i]}]
    }
    return [lmap value $x s $scale {expr {$value * $s}}]
}

# MODEL

# Basis values of one regressor: the Gaussians, then 1 and the regressor
# itself for the affine term.
proc balvane::rbf::Row {centres factor point} {
    set row {}
    foreach centre $centres {
        lappend row [expr {exp(-[Distance2 $point $centre] * $factor)}]
    }
    lappend row 1.0 {*}$point
}

proc balvane::rbf::value {model point} {
    set factor [expr {1.0 / (2.0 * [dict get $model dilation] ** 2)}]
    set sum 0.0
    foreach basis [Row [dict get $model centres] $factor $point] coefficient [dict get $model coefficients] {
        set sum [expr {$sum + $basis * $coefficient}]
    }
    return $sum
}

proc balvane::rbf::mse {model points targets} {
    Points mse $points
    if {[llength $points] != [llength $targets]} {
        Fail "mse: [llength $points] points and [llength $targets] targets"
    }
    set sum 0.0
    foreach point $points target $targets {
        Number "mse: target" $target
        set sum [expr {$sum + ([value $model $point] - $target) ** 2}]
    }
    return [expr {$sum / [llength $points]}]
}

# Linear coefficients for fixed centres and dilation, by the normal equations
proc balvane::rbf::coefficients {centres dilation points targets} {
    if {[llength $points] != [llength $targets]} {
        Fail "coefficients: [llength $points] points and [llength $targets] targets"
    }
    set factor [expr {1.0 / (2.0 * $dilation ** 2)}]
    set n [expr {[llength $centres] + 1 + [llength [lindex $points 0]]}]
    if {[llength $points] < $n} {
        Fail "coefficients: [llength $points] points cannot fix $n coefficients"
    }
    set gram [lrepeat $n [lrepeat $n 0.0]]
    set moment [lrepeat $n 0.0]
    foreach point $points target $targets {
        set row [Row $centres $factor $point]
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $row $i]
            lset moment $i [expr {[lindex $moment $i] + $a * $target}]
            set line [lindex $gram $i]
            for {set j $i} {$j < $n} {incr j} {
                lset line $j [expr {[lindex $line $j] + $a * [lindex $row $j]}]
            }
            lset gram $i $line
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset gram $i $j [lindex $gram $j $i]
        }
    }
    solve $gram $moment
}

# Models of every size in SIZES, each starting its centres from the last.
# The chosen size is the smallest whose estimation MSE lies within TOLERANCE
# of the best. VALIDATION holds a second record as {points targets}.
proc balvane::rbf::sweep {points targets validation seed} {
    variable sizes
    variable tolerance
    Points sweep $points
    lassign $validation check_points check_targets
    set models [dict create]
    set table {}
    set centres {}
    foreach m $sizes {
        set centres [kmeans $points $m $seed $centres]
        set width [dilation $centres $points]
        set model [dict create centres $centres dilation $width \
            coefficients [coefficients $centres $width $points $targets]]
        set estimation [mse $model $points $targets]
        set check [mse $model $check_points $check_targets]
        dict set models $m $model
        lappend table [list $m $estimation $check]
    }
    set best [tcl::mathfunc::min {*}[lmap row $table {lindex $row 1}]]
    foreach row $table {
        if {[lindex $row 1] <= (1.0 + $tolerance) * $best} {
            set chosen [lindex $row 0]
            break
        }
    }
    dict create size $chosen model [dict get $models $chosen] table $table
}
