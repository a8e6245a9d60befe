# Zibel BiCMOS buffers against the kit's drivers: @TITLE@
# gnuplot script: two panels on log-log axes, the rising output edge on the
# left and the falling one on the right; one curve per cell (the BiCMOS
# buffers drawn with filled points and solid lines, the kit's drivers with
# open points and dashed lines).  The data file holds one block per cell
# (blocks apart by two blank lines, the cell's name on the block's first
# line) with the columns load_pF h d_rise_ns d_fall_ns s_rise_ns s_fall_ns;
# this picture plots column @XCOL@ against columns @RISECOL@ and @FALLCOL@.
set terminal pngcairo size 1600,650 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

set multiplot layout 1,2 title "@TITLE@" font ",12"
set logscale xy
set grid xtics ytics mxtics mytics lw 0.5, lw 0.2
set mxtics 10
set mytics 10
set format x "%g"
set format y "%g"
set xlabel "@XLABEL@"
set ylabel "@YLABEL@"
set key left top Left reverse box opaque font ",9"
nbuf = @NBUF@

set title "output rising"
plot for [i=0:nbuf-1] "@DATA@" index i using @XCOL@:@RISECOL@ \
         with linespoints dt 1 lw 2 pt 7 ps 1 lc i+1 title columnheader(1), \
     for [i=nbuf:@NCELL@-1] "@DATA@" index i using @XCOL@:@RISECOL@ \
         with linespoints dt 2 lw 2 pt 6 ps 1 lc i+1 title columnheader(1)

set title "output falling"
plot for [i=0:nbuf-1] "@DATA@" index i using @XCOL@:@FALLCOL@ \
         with linespoints dt 1 lw 2 pt 7 ps 1 lc i+1 title columnheader(1), \
     for [i=nbuf:@NCELL@-1] "@DATA@" index i using @XCOL@:@FALLCOL@ \
         with linespoints dt 2 lw 2 pt 6 ps 1 lc i+1 title columnheader(1)
unset multiplot
