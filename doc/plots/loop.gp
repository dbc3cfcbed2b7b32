# RGC loop gain of the stability bench: gnuplot -e "data='loop_tt.txt'; marks='loop_tt_marks.txt'; out='rgc_loop_tt.png'; note='...'; run='...'" loop.gp
set terminal pngcairo size 720,480 font ",9"
set output out
set datafile columnheaders
stats data using 1 nooutput name "table"

set multiplot layout 2,1 title "Loop gain of the regulated-cascode loop, read state, tt (1.2 V, 27 C)\n".note."\n".run noenhanced
set logscale x
set xrange [1e6:5e9]
set format x "%.0s%c"
set grid
set key at screen 0.6, graph 1 left top Left reverse samplen 2 noenhanced
# the same plot width in both panels, although only the top one has a long key
set lmargin at screen 0.08
set rmargin at screen 0.58

set ylabel "|T| (dB)"
unset xlabel
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc "black"
plot for [curve=2:table_columns:2] data using 1:curve with lines lc (curve / 2) lw 1.5 title columnheader(curve), \
    marks using 2:(0) with points pt 7 ps 0.8 lc "black" title "crossover"

# the margin as a bar from -180 deg up to the phase at the crossover
set ylabel "phase of T (deg)"
set xlabel "frequency (Hz)"
set yrange [-360:0]
set ytics 45
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead lc "red"
plot for [curve=3:table_columns:2] data using 1:curve with lines lc ((curve - 1) / 2) lw 1.5 notitle, \
    marks using 2:(-180):(0):($3) with vectors heads size screen 0.006,90 lc "black" title "phase margin"
unset multiplot
