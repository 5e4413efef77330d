# c-only extraction of the flattened core, for simulation
crashbackups stop
drc off
set build [file normalize [file join [pwd] ..]]
gds read [file join $build tdc_core.gds]
load tdc_core
flatten tdc_core_flat
load tdc_core_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tdc_core_flat.spice
quit -noprompt
