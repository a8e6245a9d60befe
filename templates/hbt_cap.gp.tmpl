# Zibel npn13G2 junction capacitances: @TITLE@
# gnuplot script: two panels, C_BE against V_BE at V_BC = 0 and C_BC
# against V_BC at V_BE = 0: the AC points and the fitted law
# C(V) = C0 / (1 - V/Vj)^m drawn over the range of the points.
set terminal pngcairo size 1500,620 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

law(v, c0, vj, m) = c0 / (1 - v / vj)**m * 1e15

set multiplot layout 1,2 title "@TITLE@" font ",12"
set grid
set key left top Left reverse box opaque font ",9"
set samples 200
set offsets 0, 0, graph 0.12, graph 0.05

set title "emitter-base junction, V_BC = 0, at @BE_FREQ@ MHz"
set xlabel "V_BE (V)"
set ylabel "C_BE (fF)"
set xrange [@BE_XMIN@:@BE_XMAX@]
plot "@BE_DAT@" using 1:($2 * 1e15) with points pt 7 ps 1 lc rgb "#1f5fbf" title "AC points", \
     [@BE_LO@:@BE_HI@] law(x, @BE_C0@, @BE_VJ@, @BE_M@) with lines lw 2 lc rgb "#d62728" title "@BE_KEY@"

set title "collector-base junction, V_BE = 0, at @BC_FREQ@ MHz"
set xlabel "V_BC (V)"
set ylabel "C_BC (fF)"
set xrange [@BC_XMIN@:@BC_XMAX@]
plot "@BC_DAT@" using 1:($2 * 1e15) with points pt 7 ps 1 lc rgb "#1f5fbf" title "AC points", \
     [@BC_LO@:@BC_HI@] law(x, @BC_C0@, @BC_VJ@, @BC_M@) with lines lw 2 lc rgb "#d62728" title "@BC_KEY@"
unset multiplot
