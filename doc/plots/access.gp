# Access time of the access bench: gnuplot -e "data='access_corners.txt'; out='access_corners.png'; note='...'; run='...'" access.gp
set terminal pngcairo size 720,480 font ",9"
set output out
set datafile columnheaders

set title "Access time, word-line rise to latched DOUT, every corner and temperature\n".note."\n".run noenhanced
set ylabel "access time (ns)"
set yrange [0:3.4]
set xrange [-0.6:*]
set grid ytics
set style fill solid 0.6 border
set boxwidth 0.6
set xtics rotate by 30 right noenhanced
set key inside top right box opaque noenhanced

set arrow 1 from graph 0, first 2.5 to graph 1, first 2.5 nohead lc "red" lw 1.5
set arrow 2 from graph 0, first 1.5 to graph 1, first 1.5 nohead lc "red" dt 2 lw 1.5
plot data using 0:2:xtic(1) with boxes lc 1 notitle, \
    data using 0:2:(sprintf("%.3f", $2)) with labels offset 0,0.7 notitle, \
    NaN with lines lc "red" lw 1.5 title "limit 2.5 ns", \
    NaN with lines lc "red" dt 2 lw 1.5 title "stretch 1.5 ns"
