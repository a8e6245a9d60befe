# Zibel npn13G2 Gummel plot: @TITLE@
# gnuplot script: two panels.  Left, Ic and Ib against the external Vbe
# at Vcb = 0, self-heating off (points, the sweep the fits use) and on
# (lines), with the ideal line Ic = Is e^(V/(n Vt)), the knee model mapped
# to the external axis (Vbe = Vint + Re Ic (1 + 1/beta0)) and the base
# current model Ib = Is/beta0 (e^(V/(n Vt)) - 1) + C2 Is (e^(V/(Ne Vt)) - 1)
# taken at the junction voltage V = Vint of the knee model and drawn at
# the same Vbe (below the knee window Vint and Vbe differ by less than a
# millivolt, and the fit, on Vbe, ends there).
# Right, Ic against the internal voltage Vint = Vbe - Re (Ic + Ib) (the
# self-heating-off sweep) with the ideal line, the high-injection line
# ln Ic = 1/2 ln(Is Ik) + Vint/(2 n Vt), the knee model, and the knee
# (Vk_int, Ik) where the two lines cross.  Shaded: the fit windows (ideal
# window blue, knee window orange).
set terminal pngcairo size 1600,700 noenhanced font ",10"
set encoding utf8
set output "@PNG@"

Is = @IS@
n = @N@
Vt = @VT@
Ik = @IK@
Re = @RE@
beta0 = @BETA0@
C2 = @C2@
Ne = @NE@
ideal(v) = Is * exp(v / (n * Vt))
high(v) = sqrt(Is * Ik) * exp(v / (2 * n * Vt))
base(v) = Is / beta0 * (exp(v / (n * Vt)) - 1) + C2 * Is * (exp(v / (Ne * Vt)) - 1)

set multiplot layout 1,2 title "@TITLE@" font ",12"
set logscale y
set format y "%.0e"
set grid
set mytics 10
set samples 400
set key right bottom Left reverse box opaque font ",9"
set style rect fillstyle solid 1.0 noborder

set title "against the external Vbe (shaded: fit windows, ideal blue, knee orange)"
set xlabel "Vbe (V)"
set ylabel "Ic, Ib (A)"
set xrange [@XMIN@:@XMAX@]
set yrange [@YMIN@:@YMAX@]
set object 1 rectangle from @LO@, graph 0 to @HI@, graph 1 behind fillcolor rgb "#e4ecfa"
set object 2 rectangle from @KFROM@, graph 0 to @KTO@, graph 1 behind fillcolor rgb "#fbe9d6"
plot "@G0@" using 1:2 with points pt 6 ps 0.6 lc rgb "#1f5fbf" title "Ic, self-heating off", \
     "@G1@" using 1:2 with lines lw 1.5 lc rgb "#7fa8e8" title "Ic, self-heating on", \
     "@G0@" using 1:3 with points pt 4 ps 0.6 lc rgb "#2a8a2a" title "Ib, self-heating off", \
     "@G1@" using 1:3 with lines lw 1.5 lc rgb "#8fd08f" title "Ib, self-heating on", \
     ideal(x) with lines dt 2 lw 1.5 lc rgb "black" title "@KEY_IDEAL@", \
     "@MODEL@" using 2:3 with lines lw 2 lc rgb "#d62728" title "@KEY_KNEE@", \
     "@MODEL@" using 2:(base($1)) with lines lw 2 lc rgb "#9467bd" title "@KEY_BASE@", \
     "+" using (@VKEXT@):(Ik) every ::0::0 with points pt 9 ps 2 lc rgb "black" title "@KEY_KNEEEXT@"

unset object 1
unset object 2
set title "Ic against the internal voltage Vbe - Re (Ic + Ib), self-heating off"
set xlabel "Vint = Vbe - Re (Ic + Ib) (V)"
set ylabel "Ic (A)"
set xrange [@IXMIN@:@IXMAX@]
set yrange [@IYMIN@:@YMAX@]
set key left top Left reverse box opaque font ",9"
set object 3 rectangle from @ILO@, graph 0 to @IHI@, graph 1 behind fillcolor rgb "#e4ecfa"
set object 4 rectangle from @IKFROM@, graph 0 to @IKTO@, graph 1 behind fillcolor rgb "#fbe9d6"
plot "@G0@" using ($1 - Re * ($2 + $3)):2 with points pt 6 ps 0.7 lc rgb "#1f5fbf" title "Ic, self-heating off", \
     ideal(x) with lines dt 2 lw 1.5 lc rgb "black" title "ideal line Is e^(Vint/(n Vt))", \
     high(x) with lines dt 4 lw 1.5 lc rgb "#ff7f0e" title "high-injection line sqrt(Is Ik) e^(Vint/(2 n Vt))", \
     "@MODEL@" using 1:3 with lines lw 2 lc rgb "#d62728" title "knee model Is e^x / qb", \
     "+" using (@VKINT@):(Ik) every ::0::0 with points pt 9 ps 2 lc rgb "black" title "@KEY_KNEEPT@"
unset multiplot
