crashbackups stop
drc off
set cell $env(CELL)
gds read $cell.gds
load $cell
# flattened first: extracted cell by cell, fingers of a generated device got diffusion areas
# up to three times those of the layout
flatten flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# parallel fingers are merged by layout/merge.py, which keeps each node's diffusion
ext2spice merge none
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.magic.spice
quit -noprompt
