# make plots: the datasheet's curves, drawn by gnuplot from the data of a signoff run.
#   tclsh scripts/plots.tcl SPEC_DIR SETTLE_CORNER SFDR_CORNER WAKE_CORNER [MDAC_SPEC_DIR RESIDUE_CORNER]
# SPEC_DIR holds one folder a bench and one a corner below it, as signoff leaves them
# (build/signoff/lifsha/spec), and MDAC_SPEC_DIR the same for the MDAC mode. The PNG
# files go to doc/.

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wave.tcl]
source [file join $here .. meas spectrum.tcl]
source [file join $here .. meas residue.tcl]

proc runData {spec bench corner file} {
    set path [file join $spec $bench $corner $file]
    if {![file exists $path]} {
        error "$path not found"
    }
    return [wave::load $path]
}

proc writeColumns {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    close $channel
}

set terminal {set terminal pngcairo size 720,420 font "DejaVu Sans,10" noenhanced}

wave::main plots {
    if {[llength $argv] ni {4 6}} {
        error "usage: tclsh scripts/plots.tcl SPEC_DIR SETTLE_CORNER SFDR_CORNER WAKE_CORNER\
            \[MDAC_SPEC_DIR RESIDUE_CORNER\]"
    }
    lassign $argv spec settleCorner sfdrCorner wakeCorner mdacSpec residueCorner
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set work build/plots
    file mkdir $work

    # LONG-HOLD SETTLING
    # Error of the stretched hold against its own end, from the hold edge
    set data [runData $spec settle $settleCorner settle.dat]
    set edge [lindex [dict get [wave::edges $data] falling] end]
    set times [wave::scale $data]
    set values [wave::column $data outd]
    set final [wave::at $data outd [expr {[lindex $times end] - 1e-9}]]
    set rows {}
    foreach t $times value $values {
        if {$t >= $edge && $t <= $edge + 100e-9} {
            lappend rows [list [expr {($t - $edge) * 1e9}] $value [expr {($value - $final) * 1e3}]]
        }
    }
    writeColumns $work/settle.txt $rows
    gnuplot [subst -nocommands {$terminal
set output "doc/lifsha_settle.png"
set multiplot layout 2,1
set grid
set xrange [0:100]
set ylabel "output (V)"
set format x ""
plot "$work/settle.txt" using 1:2 with lines lw 2 title "differential output, $settleCorner"
set format x "%g"
set xlabel "time after the hold edge (ns)"
set ylabel "error (mV)"
set yrange [-2:2]
set arrow from 40,-2 to 40,2 nohead dt 2
plot "$work/settle.txt" using 1:3 with lines lw 2 title "error against the end of the hold", 0.5 dt 3 lc rgb "red" title "0.5 mV", -0.5 dt 3 lc rgb "red" notitle
unset multiplot}]

    # SPECTRA
    # The second corner's bars stand 0.03 MHz to the right, so that both show
    set spectra {}
    set shift 0.0
    foreach corner [lsort -unique [list tt $sfdrCorner]] {
        set data [runData $spec sfdr $corner sfdr.dat]
        set holds [lrange [wave::holds $data] 8 71]
        if {[llength $holds] != 64} {
            error "sfdr at $corner: [llength $holds] holds after the warm-up, need 64"
        }
        set powers [spectrum::powers [lmap hold $holds {lindex $hold 1}]]
        set peak [tcl::mathfunc::max {*}$powers]
        set rows {}
        set bin 0
        foreach power $powers {
            if {$bin > 0} {
                lappend rows [list [expr {$bin * 10.0 / 64 + $shift}] [expr {10 * log10(max($power, 1e-30) / $peak)}]]
            }
            incr bin
        }
        writeColumns $work/spectrum_$corner.txt $rows
        lappend spectra "\"$work/spectrum_$corner.txt\" using 1:(-130):(0):(\$2 + 130) with vectors nohead lw 3 title \"$corner\""
        set shift 0.03
    }
    set curves [join $spectra ", "]
    gnuplot [subst -nocommands {$terminal
set output "doc/lifsha_spectrum.png"
set grid
set xrange [0:5]
set yrange [-130:5]
set xlabel "frequency (MHz), 64 holds at 10 MS/s"
set ylabel "power (dBc)"
set key top left
plot $curves}]

    # WAKE-UP
    # The latest of the four release phases; release 375 ns
    set data [runData $spec wake $wakeCorner wake3.dat]
    set release 3.75e-7
    set rows {}
    foreach t [wave::scale $data] outd [wave::column $data outd] cm [wave::column $data cmerror] \
            ready [wave::column $data ready] clock [wave::column $data clk] {
        if {$t >= $release - 100e-9} {
            lappend rows [list [expr {($t - $release) * 1e9}] $outd [expr {$cm * 1e3}] $ready $clock]
        }
    }
    writeColumns $work/wake.txt $rows
    gnuplot [subst -nocommands {$terminal
set output "doc/lifsha_wake.png"
set multiplot layout 2,1
set grid
set xrange [-100:1300]
set ylabel "output (V)"
set format x ""
plot "$work/wake.txt" using 1:2 with lines lw 2 title "differential output, $wakeCorner", "" using 1:(\$4/4) with lines lw 2 title "ready (scaled)"
set format x "%g"
set xlabel "time after pd release (ns)"
set ylabel "common mode error (mV)"
set yrange [-100:100]
plot "$work/wake.txt" using 1:3 with lines lw 2 title "output common mode against vcm", 15 dt 3 lc rgb "red" title "15 mV", -15 dt 3 lc rgb "red" notitle
unset multiplot}]

    set written {doc/lifsha_settle.png doc/lifsha_spectrum.png doc/lifsha_wake.png}

    # RESIDUE
    # The front end's stair, read as meas/frontend.tcl reads it, against the ideal
    # transfer with the thresholds at plus and minus Vref/4
    if {$mdacSpec ne ""} {
        set data [runData $mdacSpec frontend $residueCorner frontend.dat]
        set samples [residue::samples $data 3 7]
        set offset [dict get [residue::summary $samples] offset]
        set rows [lmap sample $samples {
            list [dict get $sample vin] [dict get $sample res] \
                [expr {([dict get $sample error] - $offset) * 1e3}]
        }]
        writeColumns $work/residue.txt [lsort -real -index 0 $rows]
        gnuplot [subst -nocommands {$terminal
set output "doc/lifsha_residue.png"
set multiplot layout 2,1
set grid
set xrange [-0.55:0.55]
set yrange [-0.55:0.55]
set ylabel "residue (V)"
set format x ""
ideal(x) = x < -0.125 ? 2*x + 0.5 : (x < 0.125 ? 2*x : 2*x - 0.5)
set samples 1001
set key top left
plot ideal(x) lw 1 dt 2 title "2 Vin - D Vref", "$work/residue.txt" using 1:2 with points pt 7 ps 1.2 title "residue, $residueCorner"
set format x "%g"
set xlabel "MDAC input, differential (V)"
set ylabel "error (mV)"
set yrange [-1.2:1.2]
plot "$work/residue.txt" using 1:3 with linespoints pt 7 lw 2 title "residue error, common offset removed", 0.98 dt 3 lc rgb "red" title "0.98 mV", -0.98 dt 3 lc rgb "red" notitle
unset multiplot}]
        lappend written doc/lifsha_residue.png
    }

    puts "plots: wrote [join $written {, }]"
}
