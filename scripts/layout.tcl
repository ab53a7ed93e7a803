# make layout: draws the bootstrapped switches, the sampler and the amplifier core in
# Magic and writes their GDS. The sampler places the switch cells, so they come first.

set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set drawings {
    lifsha_boot     {lifsha_boot lifsha_boot_flip lifsha_boot_clear}
    lifsha_sampler  {lifsha_sampler}
    lifsha_amp      {lifsha_amp}
}
file mkdir build/gds

# Magic keeps reading commands after a failed script, so stdin is closed and the
# GDS itself is the proof that the script ran to its end.
foreach {script cells} $drawings {
    foreach cell $cells {file delete -force build/gds/$cell.gds}
    set log build/gds/$script.log
    catch {exec magic -dnull -noconsole -rcfile $rc layout/$script.tcl < /dev/null > $log 2>@1}

    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel
    foreach line $lines {
        if {[regexp {^(layout:|Error)} $line]} {puts $line}
    }
    foreach cell $cells {
        if {![file exists build/gds/$cell.gds]} {
            puts stderr "layout: magic wrote no build/gds/$cell.gds, see $log"
            exit 1
        }
        puts "layout: wrote build/gds/$cell.gds"
    }
}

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
