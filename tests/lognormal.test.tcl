source [measure_file lognormal.tcl]

# SEEDED SAMPLES

# The 48-bit linear congruential generator of drand48, so the draws are the same on every machine.
namespace eval ::draw {
    variable state 0
}

proc ::draw::seed {value} {
    variable state
    set state [expr {(($value << 16) | 0x330E) & 0xFFFFFFFFFFFF}]
}

proc ::draw::uniform {} {
    variable state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {double($state) / 281474976710656.0}]
}

# Box-Muller, using both outputs of each pair.
proc ::draw::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set u1 [uniform]
        set u2 [uniform]
        if {$u1 == 0.0} {
            continue
        }
        set radius [expr {sqrt(-2.0 * log($u1))}]
        set angle [expr {2.0 * acos(-1) * $u2}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 $count-1]
}

proc lognormal_set {seed median sigma count} {
    draw::seed $seed
    lmap z [draw::normals $count] {expr {$median * exp($sigma * $z)}}
}

# KNOWN LOGNORMAL

case lognormal.known_tail {
    set delays [lognormal_set 12345 100.0 0.3 2000]
    set fit [lognormal::fit $delays]
    expect_equal [dict get $fit count] 2000 count
    expect_near [dict get $fit median] 100.0 3.0 median
    expect_near [dict get $fit sigma] 0.3 0.015 sigma

    set expected [expr {100.0 * exp(1.5)}]
    set tail [lognormal::at_sigma $fit 5]
    expect_true {abs($tail / $expected - 1) < 0.05} "5-sigma delay $tail is not within 5% of $expected"
    set gap [lognormal::quantile_gap $delays $fit]
    expect_true {$gap < 0.2} "quantile gap $gap is not below 0.2"
}

case lognormal.known_tail_in_seconds {
    set delays [lmap delay [lognormal_set 777 100.0 0.3 2000] {expr {$delay * 1e-9}}]
    set fit [lognormal::fit $delays]
    set tail [lognormal::at_sigma $fit 5]
    expect_true {abs($tail / (100e-9 * exp(1.5)) - 1) < 0.05} "5-sigma delay $tail is not within 5% of [expr {100e-9 * exp(1.5)}]"
    expect_true {[lognormal::quantile_gap $delays $fit] < 0.2} "quantile gap above 0.2"
}

case lognormal.bimodal_gap {
    draw::seed 99
    set delays {}
    foreach z [draw::normals 2000] {
        if {[llength $delays] % 2} {
            lappend delays [expr {50.0 * exp(0.02 * $z)}]
        } else {
            lappend delays [expr {200.0 * exp(0.02 * $z)}]
        }
    }
    set fit [lognormal::fit $delays]
    set gap [lognormal::quantile_gap $delays $fit]
    expect_true {$gap > 0.5} "quantile gap $gap of a bimodal set is not above 0.5"
}

case lognormal.exact_fit {
    set fit [lognormal::fit [list [expr {exp(1)}] [expr {exp(3)}]]]
    expect_near [dict get $fit median] [expr {exp(2)}] 1e-9 median
    expect_near [dict get $fit sigma] [expr {sqrt(2)}] 1e-12 "sigma with n-1"
    expect_near [lognormal::at_sigma $fit 2] [expr {exp(2 + 2 * sqrt(2))}] 1e-9 "2-sigma delay"
}

# Type-7 quantiles of ln(delay) = 1..5 are 1.2, 1.64, 3, 4.36 and 4.8, against a fit
# centred on 3 with sigma sqrt(2.5).
case lognormal.quantile_gap_by_hand {
    set delays [lmap x {1 2 3 4 5} {expr {exp($x)}}]
    set fit [lognormal::fit $delays]
    set sigma [expr {sqrt(2.5)}]
    set expected [expr {abs(1.2 - (3 - 1.6448536269514722 * $sigma)) / $sigma}]
    foreach {p q} {0.16 1.64} {
        set other [expr {abs($q - (3 + [lognormal::normal_quantile $p] * $sigma)) / $sigma}]
        set expected [expr {max($expected, $other)}]
    }
    expect_near [lognormal::quantile_gap $delays $fit] $expected 1e-9 gap
    expect_near [lognormal::Quantile {1 2 3 4 5} 0.16] 1.64 1e-12 "quantile at 0.16"
    expect_near [lognormal::Quantile {1 2 3 4 5} 0.95] 4.8 1e-12 "quantile at 0.95"
}

# NORMAL QUANTILE

case lognormal.normal_quantile {
    expect_near [lognormal::normal_quantile 0.95] 1.6448536269514722 1e-12 "z at 0.95"
    expect_near [lognormal::normal_quantile 0.05] -1.6448536269514722 1e-12 "z at 0.05"
    expect_near [lognormal::normal_quantile 0.84] 0.9944578832097497 1e-12 "z at 0.84"
    expect_near [lognormal::normal_quantile 0.5] 0.0 1e-15 "z at 0.5"
    foreach p {1e-6 0.001 0.02 0.1 0.3 0.7 0.9 0.99 0.999999} {
        set z [lognormal::normal_quantile $p]
        expect_near [expr {0.5 * [math::special::erfc [expr {-$z / sqrt(2)}]]}] $p [expr {1e-10 * $p}] "CDF at z($p)"
    }
    expect_error {*strictly between 0 and 1*} {lognormal::normal_quantile 1}
}

# BAD INPUT

case lognormal.constant_fails {
    set delays [lrepeat 200 123.4]
    expect_error {*sigma is zero*} {lognormal::fit $delays}
}

case lognormal.zero_sigma_fit_fails {
    set fit {median 100.0 sigma 0.0 count 200}
    expect_error {*sigma*} {lognormal::at_sigma $fit 5}
    expect_error {*sigma*} {lognormal::quantile_gap {90 100 110} $fit}
}

case lognormal.non_numeric_fails {
    expect_error {*delay 2 "abc" is not a number*} {lognormal::fit {100 110 abc 120}}
    expect_error {*not a number*} {lognormal::fit {100 110 nan}}
    expect_error {*not a number*} {lognormal::quantile_gap {100 1,5} {median 100 sigma 0.1 count 2}}
}

case lognormal.negative_fails {
    expect_error {*delay 1 (-110) is not positive*} {lognormal::fit {100 -110 120}}
    expect_error {*not positive*} {lognormal::fit {100 0 120}}
}

case lognormal.empty_fails {
    expect_error {*no delays*} {lognormal::fit {}}
    expect_error {*at least 2*} {lognormal::fit {100}}
    expect_error {*no delays*} {lognormal::quantile_gap {} {median 100 sigma 0.1 count 2}}
}
