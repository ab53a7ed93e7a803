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
