# Input impedance of the rin bench: gnuplot -e "data='rin_tt.txt'; out='rin_tt.png'; note='...'; run='...'" rin.gp
set terminal pngcairo size 720,480 font ",9"
set output out
set datafile columnheaders
stats data using 1 nooutput name "table"

set title "Input impedance |Zin| at P and N in every mux state, tt (1.2 V, 27 C)\n".note."\n".run noenhanced
set logscale xy
set xrange [1e3:1e9]
set yrange [1:3000]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "|Zin| (ohm)"
set grid
set key outside right top noenhanced

set arrow from graph 0, first 1000 to graph 1, first 1000 nohead lc "red" lw 1.5
set label "limit 1 kohm, DC to 100 MHz" at 2e3, 1300 tc "red"
set arrow from 1e8, graph 0 to 1e8, graph 1 nohead dt 2 lc "black"
set label "100 MHz, end of the sweep" at 1.5e8, 2 rotate by 90 left

# P solid, N dashed, one colour a state
plot for [curve=2:table_columns:2] data using 1:curve with lines lc (curve / 2) lw 1.5 title columnheader(curve), \
    for [curve=3:table_columns:2] data using 1:curve with lines lc ((curve - 1) / 2) dt 2 lw 1.5 title columnheader(curve)
