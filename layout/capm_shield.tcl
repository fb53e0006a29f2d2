# Flat extraction of a GDS, as signoff's pex makes it (no resistance, every
# capacitance kept), with whichever technology the rc file loaded.
# Environment: GDS, CELL, OUT (absolute paths; Magic writes its .ext files
# beside OUT).
crashbackups stop
drc off
cd [file dirname $env(OUT)]
gds read $env(GDS)
load $env(CELL)
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $env(OUT)
quit -noprompt
