# Frequency response in both ranges, ideal against the built ratios
# gnuplot -e "table='...'; out='...'" [-e "model='...'"] response.gp

set terminal pngcairo size 640,400 font "sans,9"
set output out
set logscale x
set xrange [100:250e3]
set yrange [-80:5]
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set grid xtics mxtics ytics lc rgb "#dddddd"
set key bottom left box opaque
set format x "%.0s%c"

# stopband limit from 2.7904 fe
set arrow from 2.7904*2e3,-33 to 12.5*2e3,-33 nohead dt 2 lc rgb "#808080"
set arrow from 2.7904*16e3,-33 to 250e3,-33 nohead dt 2 lc rgb "#808080"

curves = "table using ($1*2e3):2 with lines dt 2 lw 1.5 lc rgb '#404040' title 'ideal', \
    table using ($1*16e3):2 with lines dt 2 lw 1.5 lc rgb '#404040' notitle, \
    table using ($1*2e3):3 with lines lw 1.5 lc rgb '#1f5fbf' title 'ratios, range 0 (fe 2 kHz)', \
    table using ($1*16e3):3 with lines lw 1.5 lc rgb '#bf3f1f' title 'ratios, range 1 (fe 16 kHz)'"
if (exists("model")) {
    curves = curves . ", model index 0 using 2:3 with points pt 6 ps 0.7 lc rgb '#1f5fbf' title 'model, range 0', \
        model index 1 using 2:3 with points pt 4 ps 0.7 lc rgb '#bf3f1f' title 'model, range 1'"
}
eval "plot " . curves
