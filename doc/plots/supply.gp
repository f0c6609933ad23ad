# Supply rejection against ripple frequency, both ranges
# gnuplot -e "table='...'; out='...'" supply.gp

set terminal pngcairo size 640,400 font "sans,9"
set output out
set logscale x
set xrange [300:600e3]
set yrange [0:80]
set xlabel "Ripple frequency on vdd (Hz)"
set ylabel "Rejection at the output (dB)"
set grid xtics mxtics ytics lc rgb "#dddddd"
set key bottom left box opaque
set format x "%.0s%c"

# clocks
set arrow from 50e3,graph 0 to 50e3,graph 1 nohead dt 3 lc rgb "#1f5fbf"
set arrow from 400e3,graph 0 to 400e3,graph 1 nohead dt 3 lc rgb "#bf3f1f"
set label "fc, range 0" at 50e3,graph 0.95 right offset -0.5,0 tc rgb "#1f5fbf"
set label "fc, range 1" at 400e3,graph 0.95 right offset -0.5,0 tc rgb "#bf3f1f"

# the specification's limits at 0.5 fe and at 100 kHz
set object 1 circle at 1e3,50 size screen 0.006 fc rgb "#404040" fs solid
set object 2 circle at 8e3,50 size screen 0.006 fc rgb "#404040" fs solid
set object 3 circle at 100e3,30 size screen 0.006 fc rgb "#404040" fs solid

# A ripple near the clock is also read at the tone that sampling folds into the band.
set datafile missing "-"
plot table index 0 using 2:3 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "#1f5fbf" title "range 0 (fc 50 kHz)", \
     table index 1 using 2:3 with linespoints pt 5 ps 0.8 lw 1.5 lc rgb "#bf3f1f" title "range 1 (fc 400 kHz)", \
     table index 0 using 2:4 with points pt 6 ps 1.2 lw 1.5 lc rgb "#1f5fbf" title "range 0, folded tone", \
     table index 1 using 2:4 with points pt 4 ps 1.2 lw 1.5 lc rgb "#bf3f1f" title "range 1, folded tone", \
     NaN with points pt 7 ps 0.6 lc rgb "#404040" title "limits of the specification"
