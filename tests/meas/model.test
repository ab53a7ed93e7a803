source [file join [file dirname [file normalize [info script]]] signals.tcl]
foreach library {fit record} {
    source [file join $signals::meas $library.tcl]
}
namespace import ::tcltest::*

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# PRINTED FIGURES

test model-figures-1 {names with one or more values, other lines ignored} -body {
    set figures [fit::figures "Doing analysis\ncharge = -4e-14 from= 1.6e-06\ncsample_pf = 2.25\nron_point = 0.55 31.5\nron_point = 1.25 -4e1\n" \
        {csample_pf ron_point}]
    list [fit::one $figures csample_pf] [fit::all $figures ron_point 2]
} -result {2.25 {{0.55 31.5} {1.25 -40.0}}}

test model-figures-2 {a figure that is not a number fails} -body {
    fit::figures "csample_pf = 2.2x\n" csample_pf
} -returnCodes error -result {line 'csample_pf = 2.2x' holds '2.2x', not a number}

test model-figures-3 {a missing figure fails} -body {
    fit::one [fit::figures "ktc_uv = 55\n" {ktc_uv onoise_uv}] onoise_uv
} -returnCodes error -result {no figure onoise_uv}

test model-figures-4 {a figure printed twice is not one figure} -body {
    fit::one [fit::figures "ktc_uv = 55\nktc_uv = 56\n" ktc_uv] ktc_uv
} -returnCodes error -match glob -result {figure ktc_uv is printed 2 times*}

test model-figures-5 {a point with a value missing fails} -body {
    fit::all [fit::figures "ron_point = 0.55\n" ron_point] ron_point 2
} -returnCodes error -result {figure ron_point has a line of 1 values, need 2}

# POLYNOMIAL

test model-fit-1 {nine levels of an odd and even transfer give its coefficients} -body {
    set xs {}
    set ys {}
    for {set i -4} {$i <= 4} {incr i} {
        set x [expr {0.175 * $i}]
        lappend xs $x
        lappend ys [expr {0.002 + 0.714 * $x - 0.01 * $x * $x + 0.03 * $x ** 3}]
    }
    set c [fit::polynomial $xs $ys 5]
    list [within [lindex $c 0] 0.002 1e-9] [within [lindex $c 1] 0.714 1e-9] \
        [within [lindex $c 2] -0.01 1e-8] [within [lindex $c 3] 0.03 1e-8] \
        [within [lindex $c 4] 0.0 1e-7] [within [lindex $c 5] 0.0 1e-7] \
        [within [fit::evaluate $c 0.5] [expr {0.002 + 0.357 - 0.0025 + 0.00375}] 1e-9]
} -result {1 1 1 1 1 1 1}

test model-fit-2 {too few points for the degree fail} -body {
    fit::polynomial {0.1 0.2 0.3} {1 2 3} 5
} -returnCodes error -result {3 points cannot fix a polynomial of degree 5}

test model-fit-3 {repeated abscissas cannot fix a cubic} -body {
    fit::polynomial {0.1 0.1 0.1 0.2 0.2} {1 1 1 2 2} 3
} -returnCodes error -result {points too few or too alike for the fit}

test model-fit-4 {derivative of a polynomial} -body {
    within [fit::derivative {1.0 2.0 3.0 4.0} 0.5] 8.0 1e-12
} -result 1

test model-fit-5 {proportion through the origin, of either sign} -body {
    list [within [fit::proportion {0.1 -0.2 0.3} {5e-7 -1e-6 1.5e-6}] 5e-6 1e-12] \
        [within [fit::proportion {0.1 0.2} {-1e-6 -2e-6}] -1e-5 1e-12]
} -result {1 1}

test model-fit-6 {a proportion of zero abscissas fails} -body {
    fit::proportion {0 0} {1 2}
} -returnCodes error -result {all abscissas are zero}

# TRACKING LAG

# Holds of a ramp deck: each pad lags by tau(v) = 300 ps + 20 ps/V2 (v - 0.9)^2
# + 5 ps/V (v - 0.9), and the held value is a cubic of the lagging differential input
proc rampHolds {slope levels} {
    set holds {}
    foreach x $levels {
        foreach s [list $slope [expr {-$slope}]] {
            set lag 0.0
            foreach v [list [expr {0.9 + $x / 2}] [expr {0.9 - $x / 2}]] {
                set lag [expr {$lag + 0.5 * (300e-12 + 20e-12 * ($v - 0.9) ** 2 + 5e-12 * ($v - 0.9))}]
            }
            set sampled [expr {$x - $lag * $s}]
            lappend holds [list $x $s [expr {0.002 - 0.69 * $sampled + 0.01 * $sampled ** 3}]]
        }
    }
    return $holds
}

proc rampLevels {} {
    lmap k {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} {expr {0.1 * $k}}
}

test model-lag-1 {the lag's even part by pad voltage, from an inverting transfer} -body {
    set table [fit::lagTable [rampHolds 2e7 [rampLevels]] 0.9]
    list [llength $table] [lindex $table 0 0] [lindex $table end 0] \
        [within [lindex $table 0 1] [expr {300 + 20 * 0.35 ** 2}] 0.01] \
        [within [lindex $table 7 1] 300.0 0.01] \
        [within [lindex $table end 1] [lindex $table 0 1] 1e-6]
} -result {15 550 1250 1 1 1}

test model-lag-2 {the holds in any order, and a smaller slope, give the same lag} -body {
    set table [fit::lagTable [lreverse [rampHolds 1e7 [rampLevels]]] 0.9]
    within [lindex $table 0 1] [expr {300 + 20 * 0.35 ** 2}] 0.01
} -result 1

test model-lag-3 {a level with one ramp fails} -body {
    fit::lagTable [lrange [rampHolds 2e7 [rampLevels]] 0 end-1] 0.9
} -returnCodes error -result {no falling ramp at 0.700 V}

test model-lag-4 {a level without its mirror fails} -body {
    fit::lagTable [lrange [rampHolds 2e7 [rampLevels]] 0 end-2] 0.9
} -returnCodes error -result {no ramps at 0.700 V to mirror -0.700 V}

test model-lag-5 {a hold with a field missing fails} -body {
    fit::lagTable [list {0.1 2e7} {*}[rampHolds 2e7 [rampLevels]]] 0.9
} -returnCodes error -result {ramp hold '0.1 2e7' is not a level, a slope and a held value}

test model-lag-6 {a hold without a slope fails} -body {
    fit::lagTable [list {0.1 0 0.5} {*}[rampHolds 2e7 [rampLevels]]] 0.9
} -returnCodes error -result {ramp hold at 0.100 V has no slope}

# Lag of 300 ps + 20 ps/V2 (v - 0.9)^2 that grows by 1000 ps ns2/V2 times the slope squared
proc slopeTable {slope} {
    lmap millivolts {550 900 1250} {
        list $millivolts [expr {300 + 20 * ($millivolts / 1000.0 - 0.9) ** 2 + 1000 * $slope ** 2}]
    }
}

test model-lag-7 {the lag at zero slope and its growth with the slope squared} -body {
    set lag [fit::zeroSlope [slopeTable 0.01] 0.01 [slopeTable 0.005] 0.005]
    set table [dict get $lag table]
    list [within [dict get $lag growth] 1000.0 1e-6] [lmap point $table {lindex $point 0}] \
        [within [lindex $table 0 1] [expr {300 + 20 * 0.35 ** 2}] 1e-9] \
        [within [lindex $table 1 1] 300.0 1e-9]
} -result {1 {550 900 1250} 1 1}

test model-lag-8 {the slopes in either order give the same growth} -body {
    within [dict get [fit::zeroSlope [slopeTable 0.005] 0.005 [slopeTable 0.01] 0.01] growth] 1000.0 1e-6
} -result 1

test model-lag-9 {tables at different levels fail} -body {
    fit::zeroSlope [slopeTable 0.01] 0.01 [lreplace [slopeTable 0.005] 1 1 {950 300.0}] 0.005
} -returnCodes error -result {lag tables differ in their levels at 900 and 950 mV}

test model-lag-10 {two slopes too alike fail} -body {
    fit::zeroSlope [slopeTable 0.01] 0.01 [slopeTable 0.0099] 0.0099
} -returnCodes error -result {slopes of 0.01 and 0.0099 V/ns are too alike to part}

# STEP RESPONSE

# Hold edges at 20 ns and 220 ns; the first settles to +final, the second to
# -final, each after a dead time, slewing and an exponential tail.
proc stepRecord {path final slew tau delay} {
    set rows {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        set clk [expr {($t < 20e-9 || ($t >= 200e-9 && $t < 220e-9)) ? 1.8 : 0.0}]
        set edge [expr {$t < 200e-9 ? 20e-9 : 220e-9}]
        set sign [expr {$t < 200e-9 ? 1.0 : -1.0}]
        set value 0.0
        if {$clk == 0.0} {
            set value [expr {$sign * [stepValue $final $slew $tau $delay [expr {$t - $edge}]]}]
        }
        lappend rows [list $t $clk $value]
    }
    signals::write $path {time clk outd} $rows
}

proc stepValue {final slew tau delay t} {
    set t [expr {$t - $delay}]
    if {$t <= 0} {
        return 0.0
    }
    set linear [expr {$slew * $tau}]
    set slewing [expr {($final - $linear) / $slew}]
    if {$t < $slewing} {
        return [expr {$slew * $t}]
    }
    return [expr {$final - $linear * exp(-($t - $slewing) / $tau)}]
}

test model-step-1 {slew rate, time constant and delay of a step of either sign} -body {
    set path [stepRecord [file join [signals::folder] step.dat] 0.5 0.1e9 1.5e-9 2e-9]
    set data [wave::load $path]
    set result {}
    foreach edge {20e-9 220e-9} sign {1 -1} {
        set step [fit::step $data $edge 145e-9 10e-9]
        set held [expr {$sign * [stepValue 0.5 0.1e9 1.5e-9 2e-9 10e-9]}]
        lappend result [within [dict get $step final] [expr {$sign * 0.5}] 1e-9] \
            [within [dict get $step held] $held 1e-6] \
            [within [dict get $step slew] 0.1e9 0.001e9] \
            [within [dict get $step tau] 1.5e-9 0.02e-9] \
            [within [dict get $step delay] 2e-9 0.05e-9]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1} -cleanup signals::cleanup

test model-step-2 {a hold that has not settled fails} -body {
    set path [stepRecord [file join [signals::folder] step.dat] 0.5 0.1e9 30e-9 2e-9]
    fit::step [wave::load $path] 20e-9 145e-9 40e-9
} -returnCodes error -match glob -result {hold at 20.0 ns has not settled within 145 ns} \
    -cleanup signals::cleanup

test model-step-3 {a step too small to fit fails} -body {
    set path [stepRecord [file join [signals::folder] step.dat] 0.1 0.1e9 1.5e-9 2e-9]
    fit::step [wave::load $path] 20e-9 145e-9 40e-9
} -returnCodes error -result {hold at 20.0 ns settles to 0.1 V, too small a step to fit} \
    -cleanup signals::cleanup

# MODEL RECORD

proc modelRecord {path values} {
    set text "edge_ns outd\n"
    set edge 50.0
    foreach value $values {
        append text [format "%.4f %.9e\n" $edge $value]
        set edge [expr {$edge + 100.0}]
    }
    writeText $path $text
}

test model-record-1 {warm-up skipped, the record taken in order} -body {
    set path [modelRecord [file join [signals::folder] record.txt] {9 8 0.1 -0.2 0.3 7}]
    record::values $path 2 3
} -result {0.1 -0.2 0.3} -cleanup signals::cleanup

test model-record-2 {a missing record fails} -body {
    record::values [file join [signals::folder] none.txt] 0 1
} -returnCodes error -match glob -result {none.txt not found in *} -cleanup signals::cleanup

test model-record-3 {a garbled line fails} -body {
    set path [file join [signals::folder] record.txt]
    writeText $path "edge_ns outd\n50.0 0.1\n150.0 0.2.1\n"
    record::values $path 0 2
} -returnCodes error -result {record.txt line 3 is garbled: '150.0 0.2.1'} -cleanup signals::cleanup

test model-record-4 {a short record fails} -body {
    set path [modelRecord [file join [signals::folder] record.txt] {0.1 0.2 0.3}]
    record::values $path 2 2
} -returnCodes error -result {record.txt has 3 holds, need 2 to skip and 2 to analyse} \
    -cleanup signals::cleanup

test model-record-5 {a record without its header fails} -body {
    set path [file join [signals::folder] record.txt]
    writeText $path "50.0 0.1\n150.0 0.2\n"
    record::values $path 0 2
} -returnCodes error -result {record.txt does not start with the header 'edge_ns outd'} \
    -cleanup signals::cleanup

# REAL-NUMBER MODEL

# The model and its record bench in Icarus, in a scratch folder
proc modelRun {params holds} {
    set root [file dirname $signals::meas]
    set folder [signals::folder]
    set binary [file join $folder model.vvp]
    exec iverilog -g2012 -o $binary [file join $root rtl lifsha_ctrl.sv] \
        [file join $root model lifsha_model.sv] [file join $root model record_tb.sv]
    set out [file join $folder record.txt]
    exec vvp -n $binary +params=[file join $root tests cases model $params] +noise=0 \
        +frequency_hz=4.53125e6 +holds=$holds +out=$out
    return $out
}

# Gain 0.5, 2 mV offset, a lag of 1 ns: each sample is 0.5 (v - tau dv/dt) + 2 mV
test model-sv-1 {held values follow gain, offset and the tracking lag} -body {
    set values [record::values [modelRun slow_track.txt 72] 8 64]
    set pi [expr {acos(-1)}]
    set worst 0.0
    set lag 0.0
    set n 8
    foreach value $values {
        set phase [expr {2 * $pi * 4.53125e6 * (50 + 100 * $n) * 1e-9}]
        set rate [expr {2 * $pi * 4.53125e6 * 1e-9}]
        set ideal [expr {2e-3 + 0.35 * (sin($phase) - $rate * cos($phase))}]
        set worst [expr {max($worst, abs($value - $ideal))}]
        set lag [expr {max($lag, abs(0.35 * $rate * cos($phase)))}]
        incr n
    }
    list [expr {$worst < 1e-4}] [expr {$lag > 9e-3}]
} -result {1 1} -cleanup signals::cleanup

test model-sv-2 {a garbled parameter file stops the model} -body {
    modelRun garbled.txt 72
} -returnCodes error -match glob -result {*unreadable line*} -cleanup signals::cleanup

# A lag of 1 ps/mV up to 1 V, flat above, that grows by 1e4 ns ns2/V2 times the slope
# squared, and a memory of a tenth: sample n is 0.5 x + 2 mV + 0.1 (held n-1 - 0.5 x - 2 mV),
# x the differential input lagged side by side. The model reads the pads' slope from its
# 0.25 ns input steps, which costs about 0.1 mV here against effects of 10 mV and more.
test model-sv-3 {the lag table, the lag's growth with slope and the memory} -body {
    set values [record::values [modelRun lag_table.txt 72] 8 64]
    set pi [expr {acos(-1)}]
    set rate [expr {2 * $pi * 4.53125e6 * 1e-9}]
    set worst 0.0
    set previous ""
    set n 8
    foreach value $values {
        set phase [expr {2 * $pi * 4.53125e6 * (50 + 100 * $n) * 1e-9}]
        set p [expr {0.35 * sin($phase)}]
        set dp [expr {0.35 * $rate * cos($phase)}]
        set lagP [expr {min(0.9 + $p, 1.0) + 1e4 * $dp ** 2}]
        set lagN [expr {min(0.9 - $p, 1.0) + 1e4 * $dp ** 2}]
        set target [expr {2e-3 + 0.5 * (2 * $p - ($lagP + $lagN) * $dp)}]
        if {$previous ne ""} {
            set ideal [expr {$target + 0.1 * ($previous - $target)}]
            set worst [expr {max($worst, abs($value - $ideal))}]
        }
        set previous $value
        incr n
    }
    expr {$worst < 2e-4}
} -result 1

test model-sv-4 {lag points out of order stop the model} -body {
    modelRun lag_unordered.txt 72
} -returnCodes error -match glob -result {*lag points*not ascending*} -cleanup signals::cleanup

# LONG RECORD

# 4096 points: 0.5 V in bin 1857, a spur of -80 dBc in bin 1000 and 100 tones
# of -90 dBc each, so SFDR is 80 dB and SNDR -10 log10(1e-8 + 1e-7)
proc longTone {spurDbc} {
    set count 4096
    set pi [expr {acos(-1)}]
    set spur [expr {0.5 * 10 ** ($spurDbc / 20.0)}]
    set small [expr {0.5 * 10 ** (-90 / 20.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {0.5 * sin(2 * $pi * 1857 * $n / $count) + $spur * sin(2 * $pi * 1000 * $n / $count + 0.3)}]
        for {set k 0} {$k < 100} {incr k} {
            set x [expr {$x + $small * cos(2 * $pi * (11 + 17 * $k) * $n / $count + 0.7 * $k)}]
        }
        lappend samples $x
    }
    return $samples
}

test model-long-1 {4096 points: SFDR and SNDR of a known tone} -body {
    set result [spectrum::analyse [longTone -80.0]]
    list [dict get $result bin] [within [dict get $result sfdr] 80.0 0.01] \
        [within [dict get $result sndr] [expr {-10 * log10(1e-8 + 1e-7)}] 0.01]
} -result {1857 1 1}

test model-long-2 {a spur twice as large costs 6 dB} -body {
    within [dict get [spectrum::analyse [longTone -73.98]] sfdr] 73.98 0.01
} -result 1

# THIRD HARMONIC SPLIT

# 64 points, the fundamental in bin 29 at an arbitrary phase, and a third harmonic
# with parts p in phase with the fundamental's cube and q in quadrature
proc splitRecord {bin p q {phase 0.7} {count 64}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2 * $pi * $bin * $n / $count + $phase}]
        lappend samples [expr {0.5 * sin($angle) - 0.5 * $p * sin(3 * $angle) - 0.5 * $q * cos(3 * $angle)}]
    }
    return $samples
}

test model-split-1 {known parts in phase and in quadrature, either sign} -body {
    set result {}
    foreach {p q} {-3e-6 2.6e-6 2e-6 -1e-6} {
        set split [spectrum::thirdHarmonic [splitRecord 29 $p $q]]
        lappend result [dict get $split bin] [within [dict get $split inphase] $p 1e-9] \
            [within [dict get $split quadrature] $q 1e-9]
    }
    set result
} -result {29 1 1 29 1 1}

test model-split-2 {a third harmonic below Nyquist, at another phase} -body {
    set split [spectrum::thirdHarmonic [splitRecord 3 -2.8e-6 0.13e-6 -2.1]]
    list [dict get $split bin] [within [dict get $split inphase] -2.8e-6 1e-9] \
        [within [dict get $split quadrature] 0.13e-6 1e-9]
} -result {3 1 1}

# A static cube reads a3 M^2/4 in phase; a delay growing as the input squared reads
# -tau2 M^2 theta/4 in quadrature, theta the phase step between samples
test model-split-3 {a static cube and a delay curvature land on their own axes} -body {
    set pi [expr {acos(-1)}]
    set theta [expr {2 * $pi * 29 / 64}]
    set static {}
    set delayed {}
    for {set n 0} {$n < 64} {incr n} {
        set x [expr {0.7 * sin($theta * $n + 0.3)}]
        lappend static [expr {$x + 1e-4 * $x ** 3}]
        set lag [expr {1e-3 * $x ** 2}]
        lappend delayed [expr {0.7 * sin($theta * ($n - $lag) + 0.3)}]
    }
    set cube [spectrum::thirdHarmonic $static]
    set curve [spectrum::thirdHarmonic $delayed]
    list [within [dict get $cube inphase] [expr {1e-4 * 0.49 / 4}] 1e-8] \
        [within [dict get $cube quadrature] 0.0 1e-9] \
        [within [dict get $curve quadrature] [expr {-1e-3 * 0.49 * $theta / 4}] 2e-6] \
        [within [dict get $curve inphase] 0.0 1e-6]
} -result {1 1 1 1}

test model-split-4 {a third harmonic folded onto the fundamental's mirror fails} -body {
    spectrum::thirdHarmonic [splitRecord 16 1e-3 0.0]
} -returnCodes error -result {third harmonic of bin 16 folds onto DC, Nyquist or the fundamental in 64 points}

test model-split-5 {a record that is not a power of 2 fails} -body {
    spectrum::thirdHarmonic [lrange [splitRecord 29 1e-6 0.0] 0 62]
} -returnCodes error -result {record has 63 samples, need a power of 2 of at least 8}

cleanupTests
