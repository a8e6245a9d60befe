# Zibel npn13G2 current gain: @TITLE@
# gnuplot script: beta = Ic/Ib against Ic at Vcb = 0, self-heating off
# (points, the sweep the fits use) and on (line), the ratio of the models
# (knee model Ic over the base current model Ib, both at the junction
# voltage Vint of the knee model), beta0 of the base current fit, and the
# rated current.
set terminal pngcairo size 1000,650 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

Is = @IS@
n = @N@
Vt = @VT@
beta0 = @BETA0@
C2 = @C2@
Ne = @NE@
base(v) = Is / beta0 * (exp(v / (n * Vt)) - 1) + C2 * Is * (exp(v / (Ne * Vt)) - 1)

set title "@TITLE@"
set xlabel "Ic (A)"
set ylabel "beta = Ic / Ib"
set logscale x
set format x "%.0e"
set xrange [@XMIN@:@XMAX@]
set yrange [0:@YMAX@]
set grid
set mxtics 10
set key left top Left reverse box opaque font ",9"
set arrow 1 from @IRATED@, graph 0 to @IRATED@, graph 1 nohead dt 3 lw 1.5 lc rgb "#555555"
plot "@G0@" using 2:($3 > 0 ? $2 / $3 : NaN) with points pt 6 ps 0.6 lc rgb "#1f5fbf" title "self-heating off", \
     "@G1@" using 2:($3 > 0 ? $2 / $3 : NaN) with lines lw 1.5 lc rgb "#e07b00" title "self-heating on", \
     "@MODEL@" using 3:($3 / base($1)) with lines lw 2 lc rgb "#d62728" title "models: knee Ic / base current Ib", \
     beta0 with lines dt 2 lw 1.5 lc rgb "black" title "@KEY_BETA0@", \
     NaN with lines dt 3 lw 1.5 lc rgb "#555555" title "@KEY_RATED@"
