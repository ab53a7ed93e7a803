set root [pwd]
foreach library {wave spectrum fit record} {
    source [file join $root meas $library.tcl]
}

namespace eval bench {
    variable root $::root
    variable sfdrHz 4.53125e6
    variable warmup 8
    variable holds 64
    variable parts 4            ;# the transistor record runs in parts side by side
    variable lagLevels 15       ;# input levels of model/lag.sp, each ramped at two slopes
    variable longHolds 4096
    variable longBin 1857       ;# odd, so coprime with 4096
    variable noiseSeed 1
    variable long 0

    # The fits read errors of 10 uV and the record a third harmonic near 3 uV, under what
    # the configuration's reltol=1e-3 resolves
    variable accurate {{.option reltol=1e-4}}
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# DECKS
# A deck is written out whole: the title, the corner's header and netlist, then the
# bench's lines. An include of a listed cell is dropped, since the netlist carries it
# (extracted where the configuration says so); any other include is written in place.

proc bench::expand {path cells {depth 0}} {
    variable root
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    set full [file join $root $path]
    if {![file exists $full]} {
        error "$path not found"
    }
    set channel [open $full r]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            set cell [string tolower [file rootname [file tail $included]]]
            if {[string match spice/* $included] && $cell in $cells} {
                continue
            }
            lappend out "* from $included" {*}[expand $included $cells [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    return $out
}

# A bench names inner nets as in the schematic, xsampler.xflipap.top. A drawn cell is
# simulated as its flat extraction, where the net top of the inner instance xflipap is
# the one net xflipap_top. A path that enters such a cell, one whose body has no instance
# of a subcircuit that the netlist or the deck defines, is written as the extraction
# names it; every other path is left as it is.

proc bench::joinContinued {lines} {
    set out {}
    foreach line $lines {
        if {[string match +* [string trimleft $line]] && [llength $out]} {
            lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Instances of each subcircuit, instance to cell, lower case; the top level is ""
proc bench::instances {lines} {
    set table [dict create {} {}]
    set cell {}
    foreach line [joinContinued $lines] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set table $cell {}
        } elseif {$first eq ".ends"} {
            set cell {}
        } elseif {[string match x* $first]} {
            set named [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            dict set table $cell $first [lindex $named end]
        }
    }
    return $table
}

proc bench::flatPath {path context table} {
    set parts [split [string tolower $path] .]
    set cell $context
    for {set i 0} {$i < [llength $parts] - 1} {incr i} {
        set inner [dict get $table $cell]
        if {![dict exists $inner [lindex $parts $i]]} {
            return $path
        }
        set cell [dict get $inner [lindex $parts $i]]
        if {![dict exists $table $cell]} {
            return $path
        }
        set flat 1
        foreach used [dict values [dict get $table $cell]] {
            if {[dict exists $table $used]} {
                set flat 0
            }
        }
        if {$flat} {
            if {[llength $parts] - $i < 3} {
                return $path
            }
            set pieces [split $path .]
            return "[join [lrange $pieces 0 $i] .].[join [lrange $pieces [expr {$i + 1}] end] _]"
        }
    }
    return $path
}

proc bench::flatNames {body defined} {
    set table [instances [concat $defined $body]]
    set out {}
    set context {}
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set context [lindex $words 1]
        } elseif {[lindex $words 0] eq ".ends"} {
            set context {}
        }
        if {[string match {\**} [string trimleft $line]]} {
            lappend out $line
            continue
        }
        set written {}
        set at 0
        foreach span [regexp -all -inline -indices {[A-Za-z_][\w]*(?:\.\w+){2,}} $line] {
            lassign $span first last
            if {$first > 0 && [regexp {[\w.@&]} [string index $line [expr {$first - 1}]]]} {
                continue
            }
            append written [string range $line $at [expr {$first - 1}]] \
                [flatPath [string range $line $first $last] $context $table]
            set at [expr {$last + 1}]
        }
        lappend out "$written[string range $line $at end]"
    }
    return $out
}

# A run is started and then finished, so that runs can go side by side
proc bench::start {name path {options {}}} {
    set folder [file join [setting SIGNOFF_DIR] $name]
    file mkdir $folder
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set channel [open $netlist r]
    set defined [split [read $channel] \n]
    close $channel
    set cells [lsearch -all -inline -not -exact [dict keys [instances $defined]] {}]

    set body [flatNames [expand $path $cells] $defined]
    set deck [list "* model bench: $name" ".include $header" {*}$options ".include $netlist" \
        {*}[lrange $body 1 end] .end]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set pipe [open "|sh -c {cd '$folder' && exec ngspice -b run.sp >run.log 2>&1}" r]
    return [dict create name $name folder $folder pipe $pipe]
}

proc bench::finish {run} {
    set name [dict get $run name]
    set folder [dict get $run folder]
    set log [file join $folder run.log]
    set status [catch {close [dict get $run pipe]} message]
    if {![file exists $log]} {
        error "ngspice left no log on $name"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name (see $log): [lindex [split $message \n] 0]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "ngspice reports on $name: [string trim $line]"
        }
    }
    return [dict create folder $folder log $text]
}

proc bench::cpuSeconds {run} {
    if {![regexp {cpu time ([0-9.]+) s \(ngspice\)} [dict get $run log] -> seconds]} {
        error "no CPU time in the log of [dict get $run folder]"
    }
    return $seconds
}

# FITS FROM THE BLOCK SIMULATIONS

# Lag of the sampled value from ramps through each level at two slopes, read where the
# record reads
proc bench::lagParameters {started} {
    set run [finish $started]
    set data [wave::load [file join [dict get $run folder] lag.dat]]
    set edges [dict get [wave::edges $data] falling]
    set count [expr {2 * $bench::lagLevels}]
    if {[llength $edges] != 2 + 2 * $count} {
        error "lag run has [llength $edges] hold edges, need [expr {2 + 2 * $count}]"
    }
    set tables {}
    set slopes {}
    foreach first [list 2 [expr {2 + $count}]] {
        set holds {}
        set steepness 0.0
        foreach edge [lrange $edges $first [expr {$first + $count - 1}]] {
            set level [wave::at $data ind [expr {$edge + 40e-9}]]
            set slope [expr {([wave::at $data ind $edge] - [wave::at $data ind [expr {$edge - 5e-9}]]) / 5e-9}]
            lappend holds [list $level $slope [wave::at $data held [expr {$edge + 40e-9}]]]
            set steepness [expr {$steepness + abs($slope)}]
        }
        lappend tables [fit::lagTable $holds 0.9]

        # A side's slope in V/ns is half the differential one
        lappend slopes [expr {$steepness / $count / 2 * 1e-9}]
    }
    lassign $tables steep gentle
    lassign $slopes steepSlope gentleSlope
    set lag [fit::zeroSlope $steep $steepSlope $gentle $gentleSlope]
    set parameters [dict create lag_slope_ps_ns2_per_v2 [dict get $lag growth]]
    foreach point [dict get $lag table] {
        lassign $point millivolts picoseconds
        dict set parameters [format tau_%dmv_ps $millivolts] $picoseconds
    }
    return $parameters
}

proc bench::stairParameters {started} {
    set run [finish $started]
    set data [wave::load [file join [dict get $run folder] stair.dat]]
    set edges [dict get [wave::edges $data] falling]
    if {[llength $edges] != 28} {
        error "stair run has [llength $edges] hold edges, need 28"
    }

    # Held values read where the record reads them, so the polynomial holds what slewing
    # and settling leave there for a hold that starts from the shorted output. Each level
    # is read in its second hold; its first gives the memory of the hold before.
    set inputs {}
    set outputs {}
    set previous [wave::at $data outd [expr {[lindex $edges 7] + 40e-9}]]
    set steps {}
    set shifts {}
    foreach {first second} [lrange $edges 8 25] {
        set held [wave::at $data outd [expr {$second + 40e-9}]]
        lappend inputs [wave::at $data ind [expr {$second - 5e-9}]]
        lappend outputs $held
        lappend steps [expr {$previous - $held}]
        lappend shifts [expr {[wave::at $data outd [expr {$first + 40e-9}]] - $held}]
        set previous $held
    }
    set coefficients [fit::polynomial $inputs $outputs 5]
    lassign $coefficients c0 c1 c2 c3 c4 c5
    set parameters [dict create offset_mv [expr {1000 * $c0}] a1 $c1 a2_per_v $c2 \
        a3_per_v2 $c3 a4_per_v3 $c4 a5_per_v4 $c5]
    set worst 0.0
    foreach x $inputs y $outputs {
        set worst [expr {max($worst, abs($y - [fit::evaluate $coefficients $x]))}]
    }
    dict set parameters fit_residual_uv [expr {1e6 * $worst}]
    dict set parameters memory_uv_per_v [expr {1e6 * [fit::proportion $steps $shifts]}]

    # Slewing and settling from the two full-scale holds
    set slews {}
    set taus {}
    set delays {}
    set errors {}
    foreach edge [lrange $edges 26 27] {
        set step [fit::step $data $edge 95e-9 40e-9]
        lappend slews [dict get $step slew]
        lappend taus [dict get $step tau]
        lappend delays [dict get $step delay]
        lappend errors [expr {[dict get $step held] - [dict get $step final]}]
    }
    dict set parameters slew_v_per_ns [expr {[tcl::mathfunc::min {*}$slews] * 1e-9}]
    dict set parameters settle_tau_ns [expr {[tcl::mathfunc::max {*}$taus] * 1e9}]
    dict set parameters hold_delay_ns [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]
    dict set parameters settle_error_uv [expr {1e6 * [wave::largest $errors]}]
    return $parameters
}

proc bench::noiseParameters {started} {
    set run [finish $started]
    set figures [fit::figures [dict get $run log] {ktc_uv onoise_uv}]
    return [dict create ktc_noise_uv [fit::one $figures ktc_uv] \
        amp_noise_uv [fit::one $figures onoise_uv]]
}

# MODEL RUNS

proc bench::model {parameters name frequency count noise} {
    variable root
    set folder [setting SIGNOFF_DIR]
    set params [file join $folder params.txt]
    set channel [open $params w]
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel

    set binary [file join $folder model.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -o $binary [file join $root rtl lifsha_ctrl.sv] \
            [file join $root model lifsha_model.sv] [file join $root model record_tb.sv]
    }
    set out [file join $folder $name.txt]
    file delete $out
    variable noiseSeed
    if {[catch {exec vvp -n $binary +params=$params +noise=$noise +seed=$noiseSeed \
            +frequency_hz=$frequency +holds=$count +out=$out} message]} {
        error "model run $name failed: $message"
    }
    return $out
}

# TRANSISTOR RECORD

# Part k starts 16k cycles into the record, its input advanced by the phase of those
# cycles, and gives its 16 holds after a warm-up of its own
proc bench::startRecord {} {
    variable sfdrHz
    variable holds
    variable parts
    variable accurate
    set runs {}
    for {set part 0} {$part < $parts} {incr part} {
        set shift [expr {$part * $holds / $parts * 100e-9}]
        set phase [expr {360.0 * $sfdrHz * $shift}]
        lappend runs [start record$part model/record.sp \
            [list {*}$accurate ".param phase=$phase"]]
    }
    return $runs
}

proc bench::transistorRecord {started} {
    variable warmup
    variable holds
    variable parts
    set count [expr {$holds / $parts}]
    set values {}
    set seconds 0.0
    foreach part $started {
        set run [finish $part]
        set seconds [expr {$seconds + [cpuSeconds $run]}]
        set data [wave::load [file join [dict get $run folder] sfdr.dat]]
        set held [lmap hold [wave::holds $data] {lindex $hold 1}]
        if {[llength $held] < $warmup + $count} {
            error "transistor record part [dict get $run folder] has [llength $held] holds,\
                need [expr {$warmup + $count}]"
        }
        lappend values {*}[lrange $held $warmup [expr {$warmup + $count - 1}]]
    }
    wave::figure record_cpu_s $seconds
    return $values
}

proc bench::thirdHarmonic {prefix values} {
    set split [spectrum::thirdHarmonic $values]
    wave::figure ${prefix}hd3_inphase [dict get $split inphase]
    wave::figure ${prefix}hd3_quadrature [dict get $split quadrature]
}

# The model bench runs at tt, where its locked rows are, against the transistor record;
# model_long runs at every corner and repeats only the fits and the model.
proc bench::main {} {
    variable long
    if {!$long} {
        set record [bench::startRecord]
    }

    # PARAMETERS AT THE CORNER
    # The block simulations run side by side, because a planted fault reruns this bench
    # at only two corners at a time
    set lag [bench::start lag model/lag.sp $bench::accurate]
    set stair [bench::start stair model/stair.sp $bench::accurate]
    set noise [bench::start noise benches/noise.sp]
    set parameters [dict merge [bench::lagParameters $lag] [bench::stairParameters $stair] \
        [bench::noiseParameters $noise]]
    dict for {name value} $parameters {
        wave::figure $name $value
    }

    # MODEL ON THE TRANSISTOR RECORD, noiseless as the transient is
    if {!$long} {
        set out [bench::model $parameters record $bench::sfdrHz \
            [expr {$bench::warmup + $bench::holds}] 0]
        set values [record::values $out $bench::warmup $bench::holds]
        set model [spectrum::analyse $values]
        wave::figure model_sfdr_db [dict get $model sfdr]
        bench::thirdHarmonic model_ $values
        set values [bench::transistorRecord $record]
        set transistor [spectrum::analyse $values]
        wave::figure sfdr_db [dict get $transistor sfdr]
        bench::thirdHarmonic {} $values
        wave::figure gap_db [expr {abs([dict get $model sfdr] - [dict get $transistor sfdr])}]
    }

    # LONG RECORD WITH NOISE
    set frequency [expr {$bench::longBin * 1.0e7 / $bench::longHolds}]
    set out [bench::model $parameters long $frequency [expr {$bench::warmup + $bench::longHolds}] 1]
    set spectrum [spectrum::analyse [record::values $out $bench::warmup $bench::longHolds]]
    if {[dict get $spectrum bin] != $bench::longBin} {
        error "long record peaks in bin [dict get $spectrum bin], not $bench::longBin"
    }
    wave::figure sndr_db [dict get $spectrum sndr]
    wave::figure sfdr_long_db [dict get $spectrum sfdr]
    puts [exec tclsh [file join $bench::root scripts cpu_time.tcl]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set bench::long [expr {[lindex $::argv 0] eq "long"}]
    wave::main [expr {$bench::long ? "model_long" : "model"}] bench::main
}
