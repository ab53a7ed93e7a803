source [file join [file dirname [file normalize [info script]]] signals.tcl]
namespace import ::tcltest::*

# Writes a run.log of the noise bench: the given device and headroom lines, then the
# output noise line.
proc noiseLog {folder lines {onoise 200.0}} {
    set channel [open [file join $folder run.log] w]
    puts $channel "out_cm_v = 0.9"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "onoise_uv = $onoise"
    close $channel
}

# Three devices: 100, 50 and 10 uV of 200 uV, so shares 25%, 6.25% and 0.25%;
# margins 0.20, 0.08 and 0.30 V.
set schematic {
    {device xm1a 50 10}
    {device xm2p 100 60}
    {device xm7p 1.0E+01 2.5E-01}
    {headroom xm2p 0.3 0.1 235}
    {headroom xm3p 0.15 0.07 114}
    {headroom xm4p 0.45 0.15 114}
}

test noise-1 {largest first, shares, and the smallest margin} -body {
    set folder [signals::folder]
    noiseLog $folder $schematic
    lassign [signals::run $folder noise] code out err
    set lines [split $out \n]
    list $code [lindex [lindex $lines 1] 0] [lindex [lindex $lines 1] 4] \
        [lindex [lindex $lines 3] 0] [lrange $lines end-1 end] $err
} -result {0 xm2p 25.0% xm7p {{smallest Vds above Vdsat: xm3p} {headroom_min_v = 0.08}} {}}

test noise-thermal {thermal is the total less the flicker, in power} -body {
    set folder [signals::folder]
    noiseLog $folder $schematic
    lassign [signals::run $folder noise] code out err
    lrange [lindex [split $out \n] 1] 1 3
} -result {100.0 60.0 80.0}

test noise-extracted {an extracted amplifier prints no table and no figure} -body {
    set folder [signals::folder]
    noiseLog $folder {{note: the stage shares are not available on the extracted amplifier; amp_uv is what the sampler and the bias leave of onoise_total}}
    signals::run $folder noise
} -result {0 {noise: the extracted amplifier renames its devices, so no device table} {}}

test noise-extracted-path {an extracted signal path prints no table and no figure} -body {
    set folder [signals::folder]
    noiseLog $folder {{note: the stage shares are not available on the extracted amplifier, sampler and input switches; path_uv is what the bias leaves of onoise_total}}
    signals::run $folder noise
} -result {0 {noise: the extracted amplifier renames its devices, so no device table} {}}

test noise-extracted-devices {device lines beside the extracted note} -body {
    set folder [signals::folder]
    noiseLog $folder [concat {{note: the stage shares are not available on the extracted amplifier}} $schematic]
    signals::run $folder noise
} -result {1 {} {noise: device lines on a run that names no stages}}

test noise-no-devices {neither device lines nor the extracted note} -body {
    set folder [signals::folder]
    noiseLog $folder {}
    signals::run $folder noise
} -match glob -result {1 {} {noise: no device or headroom lines in *run.log}}

test noise-garbled {a device line whose figure is not a number} -body {
    set folder [signals::folder]
    noiseLog $folder [concat {{device xm2n 1.2.3 4}} $schematic]
    signals::run $folder noise
} -result {1 {} {noise: unparsed device line: device xm2n 1.2.3 4}}

test noise-short-headroom {a headroom line without its current} -body {
    set folder [signals::folder]
    noiseLog $folder [concat {{headroom xm5p 0.3 0.1}} $schematic]
    signals::run $folder noise
} -result {1 {} {noise: unparsed headroom line: headroom xm5p 0.3 0.1}}

test noise-no-onoise {onoise_uv missing} -body {
    set folder [signals::folder]
    noiseLog $folder $schematic nan
    signals::run $folder noise
} -match glob -result {1 {} {noise: onoise_uv not read from *run.log}}

test noise-missing {run.log missing} -body {
    signals::run [signals::folder] noise
} -match glob -result {1 {} {noise: couldn't open *run.log*}}

test noise-unset {noise without SIGNOFF_DIR} -body {
    signals::run {} noise
} -result {1 {} {noise: SIGNOFF_DIR is not set}}

signals::cleanup
cleanupTests
