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
# capacitors under 0.05 fF (155 of 473, 0.8 of 706 fF) cost run time and move no figure
ext2spice lvs
ext2spice cthresh 0.05
ext2spice merge conservative
ext2spice -p build/pex -o build/pex/slice.spice

# the kit scales mismatch by 1/sqrt(l w mult), and m does not enter it,
# so each merged transistor carries its finger count in mult as well
set path build/pex/slice.spice
set file [open $path]
set lines [split [read -nonewline $file] \n]
close $file
set file [open $path w]
foreach line $lines {
    if {[regexp {^X\S* .* sky130_fd_pr__[np]fet_} $line]} {
        regsub { M=(\d+)} $line { mult=\1 M=\1} line
    }
    puts $file $line
}
close $file
quit -noprompt
