# Zibel effort plot: @TITLE@
# gnuplot script: the measured delays of one arc and edge against
# electrical effort h, one colour per input transition of the sweep, the
# table model through them, and the effort line d = tau (g h + p) at the
# fastest input transition.
set terminal pngcairo size 900,600 noenhanced font ",10"
set output "@PNG@"
set title "@TITLE@"
set xlabel "electrical effort h = C_load / C_in"
set ylabel "@YLABEL@ (ns)"
set key left top
set grid
plot for [i=0:@NSLEW@-1] "@POINTS@" index i using 1:2 with points pt 7 ps 0.8 lc i+1 title columnheader(1), \
     for [i=0:@NSLEW@-1] "@MODEL@" index i using 1:2 with lines lc i+1 notitle, \
     @LINE_A@ + @LINE_B@ * x with lines dt 2 lc rgb "black" title "effort line at the fastest input"
