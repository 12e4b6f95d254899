# mext.tcl: Magic LVS extraction of the block's merged GDS. Magic batch script; run in an empty
# folder (extract do local writes the .ext files there) with DULAB_GDS and DULAB_TOP.
# Writes DULAB_TOP.spice (ext2spice lvs: full device names, w/l in um, hierarchy kept).
gds readonly true
gds read $::env(DULAB_GDS)
load $::env(DULAB_TOP)
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(DULAB_TOP).spice
puts "mext_done $::env(DULAB_TOP).spice"
quit -noprompt
