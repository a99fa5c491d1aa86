set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set work [file join $out extract]
file delete -force $work
file mkdir $work
cd $work

# FLAT COPY
# Fingers merge only where they meet in one cell, so the core is flattened
# before extraction.
gds readonly false
gds read [file join $out vco_core.gds]
load vco_core
select top cell
flatten vco_core_flat
load vco_core_flat
cellname delete vco_core
cellname rename vco_core_flat vco_core

# EXTRACTION
# Capacitance only, every wire capacitor kept; parallel fingers of one
# model, length and four nets become one device with the summed width.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o [file join $out vco_core.merged.spice]
quit -noprompt
