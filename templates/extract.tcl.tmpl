# Zibel layout extraction: @CELL@
# Magic script: reads the kit's standard-cell GDS where it lies, extracts
# one cell with its parasitic capacitances and writes a SPICE netlist.
gds read @GDS@
load @CELL@
extract path @EXTDIR@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p @EXTDIR@ -o @OUT@
quit -noprompt
