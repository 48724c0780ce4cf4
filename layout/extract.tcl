gds read build/gds/slice.gds

# flat copy under the cell's own name, so parallel fingers of one device can be merged
load slice
cellname rename slice slice_drawn
load slice_drawn
flatten slice
load slice
extract path build/pex
extract all

# capacitance only; fingers merged into one device with m, which ngspice evaluates once
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -p build/pex -o build/pex/slice.spice
quit -noprompt
