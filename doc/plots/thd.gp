# THD of a 1 kHz tone on the low range against its amplitude, from the model,
# with the transistors' figure at 0.5 Vpp from runs/thd.txt
# gnuplot -e "table='...'; transistors=...; out='...'" thd.gp

set terminal pngcairo size 640,400 font "sans,9"
set output out
set xrange [0:1.25]
set yrange [-160:-40]
set xlabel "Input amplitude (Vpp)"
set ylabel "THD, harmonics 2 to 5 (dB)"
set grid lc rgb "#dddddd"
set key bottom right box opaque

# stretch row of the specification at 0.5 Vpp
set object 1 circle at 0.5,-60 size screen 0.006 fc rgb "#404040" fs solid

set object 2 rectangle center 0.5,transistors size char 0.9, char 0.45 fc rgb "#bf3f1f" fs solid noborder

plot table using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "#1f5fbf" title "model, range 0, 1 kHz", \
     NaN with points pt 5 ps 0.8 lc rgb "#bf3f1f" title "transistors, tt 27 C 1.8 V", \
     NaN with points pt 7 ps 0.6 lc rgb "#404040" title "limit of the specification"
