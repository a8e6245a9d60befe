# Zibel npn13G2 transit frequency: @TITLE@
# gnuplot script: two panels.  Left, fT against Ic at the Vce of the
# sweep: the points (filled: those fitted, below the current of the
# greatest fT), the curve fT = 1/(2 pi (a + b/Ic)) of the fit over them,
# the greatest fT and the rated current.  Right, 1/(2 pi fT) against 1/Ic on log axes
# with the fitted line a + b/Ic over the points used (on log axes it bends
# toward its intercept a), a = tauf + C_BC (Re + Rc), and tauf.
set terminal pngcairo size 1600,650 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

a = @A@
b = @B@
tauf = @TAUF@
icpeak = @ICPEAK@
used(ic) = ic < icpeak

set multiplot layout 1,2 title "@TITLE@" font ",12"
set grid
set key left top Left reverse box opaque font ",9"
set samples 300

set title "fT against Ic"
set xlabel "Ic (A)"
set ylabel "fT (GHz)"
set logscale x
set format x "%.0e"
set mxtics 10
set xrange [@XMIN@:@XMAX@]
set yrange [0:@YMAX@]
set arrow 1 from @IRATED@, graph 0 to @IRATED@, graph 1 nohead dt 3 lw 1.5 lc rgb "#555555"
plot "@FT@" using 1:(used($1) ? $2 / 1e9 : NaN) with points pt 7 ps 1.2 lc rgb "#1f5fbf" title "@KEY_USED@", \
     "@FT@" using 1:(used($1) ? NaN : $2 / 1e9) with points pt 6 ps 1.2 lc rgb "#1f5fbf" title "points not fitted", \
     [@ULO@:@UHI@] 1 / (2 * pi * (a + b / x)) / 1e9 with lines lw 2 lc rgb "#d62728" title "@KEY_CURVE@", \
     "+" using (@ICPEAK@):(@FTPEAK@ / 1e9) every ::0::0 with points pt 9 ps 2 lc rgb "black" title "@KEY_PEAK@", \
     NaN with lines dt 3 lw 1.5 lc rgb "#555555" title "@KEY_RATED@"

unset arrow 1
set title "1/(2 pi fT) against 1/Ic (log axes)"
set xlabel "1/Ic (1/A)"
set ylabel "1/(2 pi fT) (ps)"
set logscale xy
set format y "%g"
set mytics 10
set xrange [@IXMIN@:@IXMAX@]
set yrange [*:*]
plot "@FT@" using (1 / $1):(used($1) ? 1e12 / (2 * pi * $2) : NaN) with points pt 7 ps 1.2 lc rgb "#1f5fbf" title "points fitted", \
     "@FT@" using (1 / $1):(used($1) ? NaN : 1e12 / (2 * pi * $2)) with points pt 6 ps 1.2 lc rgb "#1f5fbf" title "points not fitted", \
     [@IULO@:@IUHI@] (a + b * x) * 1e12 with lines lw 2 lc rgb "#d62728" title "@KEY_FIT@", \
     a * 1e12 with lines dt 2 lw 1.5 lc rgb "black" title "@KEY_A@", \
     tauf * 1e12 with lines dt 4 lw 1.5 lc rgb "#2a8a2a" title "@KEY_TAUF@"
unset multiplot
