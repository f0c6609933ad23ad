# Bias line and op-amp supply currents during the vdd ramp, both ranges
# gnuplot -e "range0='...'; range1='...'; out='...'" startup.gp

set terminal pngcairo size 640,480 font "sans,9"
set output out
set datafile columnheaders
set multiplot layout 2,1

set xrange [0:40]
set xlabel "Time from the start of the 10 us vdd ramp (us)"
set ylabel "Current (uA)"
set y2label "vdd (V)"
set y2range [0:2]
set y2tics 0.5
set ytics nomirror
set grid lc rgb "#dddddd"
set key right center box opaque samplen 2 spacing 0.9 font "sans,8"

ua(name) = abs(column(name)) * 1e6
vdd(t) = 1.8 * (t < 10 ? t / 10.0 : 1.0)

do for [range = 0:1] {
    table = range ? range1 : range0
    set title sprintf("Range %d (fc %s)", range, range ? "400 kHz" : "50 kHz")
    if (range) { unset key }
    plot table using ($1*1e6):(ua("i(vop1r)")) with lines lw 1.5 lc rgb "#1f5fbf" title "op-amp 1 supply", \
         table using ($1*1e6):(ua("i(vop2r)")) with lines dt 2 lw 1.5 lc rgb "#1f9f5f" title "op-amp 2 supply", \
         table using ($1*1e6):(ua("i(vop3r)")) with lines lw 1.5 lc rgb "#bf3f1f" title "op-amp 3 supply", \
         table using ($1*1e6):(ua("i(vtail1r)") + ua("i(vtail2r)") + ua("i(vtail3r)")) with lines dt 2 lw 1.5 lc rgb "#404040" title "bias tails, sum", \
         table using ($1*1e6):(ua("i(vsink1r)") + ua("i(vsink2r)") + ua("i(vsink3r)")) with lines dt 3 lw 1.5 lc rgb "#808080" title "bias sinks, sum", \
         vdd(x) axes x1y2 with lines dt 4 lc rgb "#a0a0a0" title "vdd"
}
unset multiplot
