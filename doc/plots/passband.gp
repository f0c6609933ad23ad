# Passband in detail, against f/fe, so that both ranges share one axis
# gnuplot -e "table='...'; out='...'" [-e "model='...'"] passband.gp

set terminal pngcairo size 640,400 font "sans,9"
set output out
set xrange [0:1.2]
set yrange [-0.8:0.4]
set xlabel "Frequency / edge frequency fe"
set ylabel "Gain (dB)"
set grid lc rgb "#dddddd"
set key bottom left box opaque
set arrow from 0.5,graph 0 to 0.5,graph 1 nohead dt 3 lc rgb "#808080"

curves = "table using 1:2 with lines dt 2 lw 1.5 lc rgb '#404040' title 'ideal', \
    table using 1:3 with lines lw 1.5 lc rgb '#1f7f3f' title 'ratios, both ranges'"
if (exists("model")) {
    curves = curves . ", model index 0 using ($2/2e3):3 with points pt 6 ps 0.7 lc rgb '#1f5fbf' title 'model, range 0', \
        model index 1 using ($2/16e3):3 with points pt 4 ps 0.7 lc rgb '#bf3f1f' title 'model, range 1'"
}
eval "plot " . curves
