# Zibel pull-up predictor against ngspice: @TITLE@
# gnuplot script: histograms of the relative error of the predicted
# pull-up delay (or phase) against ngspice's, one panel per block of the
# data file (blocks apart by two blank lines, in the order of the panel
# titles below).  Columns: bin centre (%), cases of the paper's predictor,
# cases of the variant with the full-swing PMOS's current, in each bin of
# @BIN@ %; errors beyond @LO@ % or @HI@ % are counted in the end bins.
set terminal pngcairo size @WIDTH@,520 noenhanced font ",10"
set encoding utf8
set output "@PNG@"
array titles[@NPANEL@]
@TITLES@
set multiplot layout 1,@NPANEL@ title "@TITLE@" font ",12"
set style fill solid 0.5 border -1
set boxwidth @HALF@
set grid ytics lw 0.5
set xrange [@LO@ - @BIN@ : @HI@ + @BIN@]
set yrange [0 : *]
set offsets 0, 0, graph 0.1, 0
set xlabel "relative error (predicted - ngspice) / ngspice, %"
set ylabel "cases"
set key right top box opaque font ",9"
do for [i=1:@NPANEL@] {
    set title titles[i]
    plot "@DATA@" index (i - 1) using ($1 - @QUARTER@):2 with boxes lc 1 title "paper", \
         "@DATA@" index (i - 1) using ($1 + @QUARTER@):3 with boxes lc 2 title "with MP2"
}
unset multiplot
