# make layout: draws the amplifier core in Magic and writes its GDS.

set gds build/gds/lifsha_amp.gds
set log build/gds/lifsha_amp.log
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

file mkdir [file dirname $gds]
file delete -force $gds

# Magic keeps reading commands after a failed script, so stdin is closed and the
# GDS itself is the proof that the script ran to its end.
set env(LAYOUT_GDS) $gds
catch {exec magic -dnull -noconsole -rcfile $rc layout/lifsha_amp.tcl < /dev/null > $log 2>@1}

set channel [open $log r]
set lines [split [read $channel] "\n"]
close $channel
foreach line $lines {
    if {[regexp {^(layout:|Error)} $line]} {puts $line}
}
if {![file exists $gds]} {
    puts stderr "layout: magic wrote no GDS, see $log"
    exit 1
}
puts "layout: wrote $gds"

# EXTRACTION
# Magic's merged extraction of the core, the netlist that the benches simulate. Its
# log is printed only on failure.
set log build/extracted_merged/extract.log
file mkdir [file dirname $log]
file delete -force build/extracted_merged/magic build/extracted_merged/lifsha_amp.spice
catch {exec magic -dnull -noconsole -rcfile $rc scripts/extract.tcl < /dev/null > $log 2>@1}
foreach path {build/extracted_merged/magic/lifsha_amp.fingers.spice
              build/extracted_merged/magic/lifsha_amp.merged.spice} {
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "layout: magic wrote no $path, see $log"
        exit 1
    }
}
if {[catch {exec tclsh scripts/merged_netlist.tcl 2>@1} message]} {
    puts stderr $message
    puts stderr "layout: the merged netlist failed"
    exit 1
}
puts $message
