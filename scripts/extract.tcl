# make layout: Magic's extraction of the flattened amplifier core, capacitance only,
# written twice from the same .ext file, finger by finger and with parallel fingers
# merged. scripts/merged_netlist.tcl turns the pair into the simulated netlist.

crashbackups stop
drc off

set gds [file normalize build/gds/lifsha_amp.gds]
set folder build/extracted_merged/magic
file mkdir $folder

gds read $gds
if {[cellname list exists lifsha_amp] eq 0} {
    puts "extract: lifsha_amp is not in $gds"
    quit -noprompt
}
load lifsha_amp
select top cell
flatten lifsha_amp_flat
load lifsha_amp_flat
select top cell
expand

# The .ext file lands in the working folder, so Magic works in the output folder.
cd $folder
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0

ext2spice merge none
ext2spice -o lifsha_amp.fingers.spice
ext2spice merge aggressive
ext2spice -o lifsha_amp.merged.spice

puts "extract: done"
quit -noprompt
