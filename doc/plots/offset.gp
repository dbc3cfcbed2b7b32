# Offsets of the trim bench's mismatch samples: gnuplot -e "data='offset_tt.txt'; out='offset_hist.png'; note='...'; run='...'" offset.gp
set terminal pngcairo size 720,480 font ",9"
set output out
set datafile columnheaders
stats data using 2 nooutput name "untrimmed"
stats data using 3 nooutput name "worst"
stats data using 4 nooutput name "nominal"
stats data using ($3 > 1.5 ? 1 : 0) nooutput name "worst_above"
stats data using (abs($4) > 1.5 ? 1 : 0) nooutput name "nominal_above"

# Bins are closed on the right, so a value of exactly 1.5 uA counts left of the limit.
bin(value, width) = width * ceil(value / width) - width / 2
max(a, b) = a > b ? a : b
min(a, b) = a < b ? a : b

# tallest bins, to leave room for the key above them
set yrange [0:*]
set table $before
plot data using (bin($2, 1.0)):(1.0) smooth frequency
set table $after
plot data using (bin($3, 0.5)):(1.0) smooth frequency, data using (bin($4, 0.5)):(1.0) smooth frequency
unset table
stats $before using 2 nooutput name "before"
stats $after using 2 nooutput name "after"

set multiplot layout 2,1 title sprintf("Offset current before and after trim, %d mismatch samples at tt\n%s\n%s", \
    untrimmed_records, note, run) noenhanced
set lmargin at screen 0.08
set rmargin at screen 0.97
set grid ytics
set style fill transparent solid 0.5 border
set key inside top right noenhanced
set ylabel "samples"
set ytics ceil(untrimmed_records / 20.0)
set format y "%.0f"

set xlabel "offset before trim (uA), code 8 with HALF set"
set xrange [floor(untrimmed_min) - 1:ceil(untrimmed_max) + 1]
set yrange [0:ceil(before_max * 1.5) + 0.5]
set boxwidth 0.9 absolute
plot data using (bin($2, 1.0)):(1.0) smooth frequency with boxes lc 1 \
    title sprintf("untrimmed, %.2f to %.2f uA", untrimmed_min, untrimmed_max)

set xlabel "offset after trim (uA), at the found code"
set xrange [min(-2, floor(nominal_min) - 0.5):max(2, ceil(worst_max) + 0.5)]
set yrange [0:ceil(after_max * 1.8) + 0.5]
set boxwidth 0.45 absolute
set arrow 1 from first 1.5, graph 0 to first 1.5, graph 1 nohead lc "red" lw 1.5
set arrow 2 from first -1.5, graph 0 to first -1.5, graph 1 nohead lc "red" lw 1.5
plot data using (bin($3, 0.5)):(1.0) smooth frequency with boxes lc 2 \
        title sprintf("worst |offset| of 1.2 V, 27 C and 1.08/1.32 V at 0/100 C: %d above 1.5 uA", worst_above_sum), \
    data using (bin($4, 0.5)):(1.0) smooth frequency with boxes lc 3 \
        title sprintf("1.2 V, 27 C, signed: %d beyond 1.5 uA", nominal_above_sum), \
    NaN with lines lc "red" lw 1.5 title "limit 1.5 uA"
unset multiplot
