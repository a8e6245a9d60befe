# Zibel supply sweep: @TITLE@
# gnuplot script: Q2's peak base-emitter voltage in a pull-up against the
# supply, one curve per load of the buffer's index, and V_D against the
# supply (dashed, black): Q2 turns on where a curve reaches V_D (Zibel
# specification, section 3.6).  The data file holds one block per load
# (blocks apart by two blank lines, the load on the block's first line)
# with the columns supply_V vbe2pk_V, then a last block with the columns
# supply_V vd_V.  The dotted vertical line is the smaller of the kit's
# voltage ratings of the devices (@RATED@ V).
set terminal pngcairo size 1000,650 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

set title "@TITLE@" font ",11"
set grid xtics ytics lw 0.5
set xlabel "supply (V)"
set ylabel "voltage (V)"
set yrange [0:*]
set offsets graph 0.03, graph 0.03, 0, 0
set key outside right top Left reverse box font ",9"
set arrow 1 from @RATED@, graph 0 to @RATED@, graph 1 nohead dt 3 lw 1.5 lc rgb "gray40"
set label 1 "kit rating @RATED@ V" at @RATED@, graph 0.55 right offset -0.5,0 font ",9"
plot for [i=0:@NLOAD@-1] "@DATA@" index i using 1:2 \
         with linespoints dt 1 lw 1.5 pt 7 ps 0.8 lc i+1 title columnheader(1), \
     "@DATA@" index @NLOAD@ using 1:2 \
         with linespoints dt 2 lw 2.5 pt 5 ps 0.8 lc rgb "black" title columnheader(1)
