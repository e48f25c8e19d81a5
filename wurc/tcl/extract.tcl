# C-only extraction of one standard cell, run by wurc/extract.py with the kit's magicrc.
# WURC_CELL names the cell, whose .mag copy sits in the working folder, and WURC_NETLIST is the
# SPICE file to write. The .ext files go to the working folder too, never into the kit.

set cell $env(WURC_CELL)
set netlist $env(WURC_NETLIST)

# load the copy, not the kit's own file
load [file join [pwd] $cell.mag]
select top cell
extract path [pwd]

# plain sequence: "extract no all" with capacitance and coupling alone gave couplings about 30 times too large
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $netlist

quit -noprompt
