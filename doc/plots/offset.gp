# Output offset of the mismatch samples as a histogram, with the run's mean ± 3 sigma
# gnuplot -e "table='...'; out='...'" offset.gp

set terminal pngcairo size 640,400 font "sans,9"
set output out
set datafile missing "-"

stats table index 0 using 2 nooutput
count = STATS_records
stats table index 1 using 1 nooutput
low = STATS_min
stats table index 1 using 2 nooutput
high = STATS_max
mean = (low + high) / 2
sigma = (high - low) / 6

bin = 1.0
set boxwidth 0.9 * bin
set style fill solid 0.6 border -1
set xrange [-20:20]
set yrange [0:*]
set offsets 0, 0, graph 0.2, 0
set xlabel "Output offset (mV)"
set ylabel "Samples"
set grid ytics lc rgb "#dddddd"
set key top left box opaque

set arrow from mean,graph 0 to mean,graph 1 nohead lw 1.5 lc rgb "#202020"
set arrow from low,graph 0 to low,graph 1 nohead dt 2 lw 1.5 lc rgb "#bf3f1f"
set arrow from high,graph 0 to high,graph 1 nohead dt 2 lw 1.5 lc rgb "#bf3f1f"
set label sprintf("%d samples\nmean %.2f mV\nsigma %.2f mV", count, mean, sigma) at graph 0.97,graph 0.93 right

plot table index 0 using (bin * floor($2 / bin) + bin / 2):(1) smooth frequency with boxes lc rgb "#1f5fbf" title "samples", \
     NaN with lines lw 1.5 lc rgb "#202020" title "mean", \
     NaN with lines dt 2 lw 1.5 lc rgb "#bf3f1f" title "mean ± 3 sigma"
