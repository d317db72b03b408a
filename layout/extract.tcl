# Flat capacitance-only extraction of one drawn leaf
# Run from the output folder with CELL and GDS in the environment.
set cell $env(CELL)

gds readonly true
gds read $env(GDS)
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $cell.raw.spice
quit -noprompt
