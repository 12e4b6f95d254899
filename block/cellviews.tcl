# cellviews.tcl: Magic batch script. Writes GDS and LEF of one lab cell from its committed .mag.
# Env: DULAB_CELL (e.g. nand2_1), DULAB_MAG (folder holding the .mag), DULAB_OUT (output folder).
set cell $::env(DULAB_CELL)
set out  [file normalize $::env(DULAB_OUT)]
file mkdir $out
addpath [file normalize $::env(DULAB_MAG)]
load $cell -silent
select top cell
cd $out
gds write $cell.gds
lef write $cell.lef -toplayer
quit -noprompt
