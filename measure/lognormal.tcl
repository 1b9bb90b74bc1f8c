package require math::special

namespace eval ::lognormal {
    namespace export fit quantile_gap at_sigma normal_quantile
    variable probabilities {0.05 0.16 0.50 0.84 0.95}
}

# FIT

proc ::lognormal::Logs {delays} {
    if {[llength $delays] == 0} {
        error "no delays to fit"
    }
    set logs {}
    set index 0
    foreach delay $delays {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $delay]} {
            error "delay $index \"$delay\" is not a number"
        }
        if {$delay <= 0} {
            error "delay $index ($delay) is not positive"
        }
        lappend logs [expr {log($delay)}]
        incr index
    }
    if {[llength $logs] < 2} {
        error "a fit needs at least 2 delays, got [llength $logs]"
    }
    return $logs
}

proc ::lognormal::fit {delays} {
    set logs [Logs $delays]
    set count [llength $logs]

    set sum 0.0
    foreach x $logs {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach x $logs {
        set squares [expr {$squares + ($x - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # Rounding of the mean leaves a tiny sigma on equal delays, so equality is tested directly.
    set sorted [lsort -real $logs]
    if {$sigma == 0 || [lindex $sorted 0] == [lindex $sorted end]} {
        error "the $count delays are all equal, so sigma is zero and no tail can be fitted"
    }
    return [dict create median [expr {exp($mean)}] sigma $sigma count $count]
}

proc ::lognormal::CheckFit {fit} {
    foreach key {median sigma} {
        if {![dict exists $fit $key] || ![string is double -strict [dict get $fit $key]]} {
            error "fit has no numeric $key"
        }
    }
    if {[dict get $fit sigma] <= 0} {
        error "fit has sigma [dict get $fit sigma], which must be above zero"
    }
    if {[dict get $fit median] <= 0} {
        error "fit has median [dict get $fit median], which must be above zero"
    }
}

# NORMAL QUANTILE

# Acklam's rational approximation, then one Halley step against erfc, which brings it to
# about machine precision. The result is checked against the CDF before use.
proc ::lognormal::normal_quantile {p} {
    if {![string is double -strict $p] || $p <= 0 || $p >= 1} {
        error "probability $p is not strictly between 0 and 1"
    }
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02
           1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02
           6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00
           -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00
           3.754408661907416e+00}
    lassign $a a1 a2 a3 a4 a5 a6
    lassign $b b1 b2 b3 b4 b5
    lassign $c c1 c2 c3 c4 c5 c6
    lassign $d d1 d2 d3 d4
    set low 0.02425

    if {$p < $low} {
        set q [expr {sqrt(-2 * log($p))}]
        set x [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
    } elseif {$p <= 1 - $low} {
        set q [expr {$p - 0.5}]
        set r [expr {$q * $q}]
        set x [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q / ((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1)}]
    } else {
        set q [expr {sqrt(-2 * log(1 - $p))}]
        set x [expr {-((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
    }

    # Refinement
    set pi 3.141592653589793
    set e [expr {0.5 * [math::special::erfc [expr {-$x / sqrt(2)}]] - $p}]
    set u [expr {$e * sqrt(2 * $pi) * exp($x * $x / 2)}]
    set x [expr {$x - $u / (1 + $x * $u / 2)}]

    set residual [expr {abs(0.5 * [math::special::erfc [expr {-$x / sqrt(2)}]] - $p)}]
    if {$residual > 1e-12} {
        error "normal quantile of $p did not converge (residual $residual)"
    }
    return $x
}

# QUANTILE CHECK

proc ::lognormal::Quantile {sorted p} {
    set h [expr {([llength $sorted] - 1) * $p}]
    set i [expr {int(floor($h))}]
    set lower [lindex $sorted $i]
    if {$i + 1 >= [llength $sorted]} {
        return $lower
    }
    return [expr {$lower + ($h - $i) * ([lindex $sorted $i+1] - $lower)}]
}

proc ::lognormal::quantile_gap {delays fit} {
    variable probabilities
    CheckFit $fit
    set sorted [lsort -real [Logs $delays]]
    set center [expr {log([dict get $fit median])}]
    set sigma [dict get $fit sigma]

    set gap 0.0
    foreach p $probabilities {
        set model [expr {$center + [normal_quantile $p] * $sigma}]
        set distance [expr {abs([Quantile $sorted $p] - $model) / $sigma}]
        if {$distance > $gap} {
            set gap $distance
        }
    }
    return $gap
}

# TAIL

proc ::lognormal::at_sigma {fit k} {
    CheckFit $fit
    if {![string is double -strict $k]} {
        error "sigma multiple \"$k\" is not a number"
    }
    return [expr {[dict get $fit median] * exp($k * [dict get $fit sigma])}]
}
