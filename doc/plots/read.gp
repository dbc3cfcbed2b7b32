# Read waveforms of the access bench: gnuplot -e "data='access.txt'; out='read_tt.png'; note='...'; run='...'" read.gp
set terminal pngcairo size 720,480 font ",9"
set output out
set multiplot layout 2,1 title "Reads of 0 and 1 at tt, 1.2 V, 0 C\n".note."\n".run noenhanced
set xrange [11:31]
set grid
set key outside right
set datafile columnheaders

set ylabel "V"
unset xlabel
plot data using ($1*1e9):"wl" with lines title "WL", \
     data using ($1*1e9):"dout" with lines title "DOUT"

set xlabel "time (ns)"
set ylabel "V"
plot data using ($1*1e9):"bl" with lines title "BL0", \
     data using ($1*1e9):"blb" with lines title "BLB0"
unset multiplot
