* transmission-gate switch
.subckt switch a b on on_b vdd vss
* main gate
XM1 a on b vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2 $ least gate area as its charge follows vdd, two fingers so the dummy matches one
XM2 a on_b b vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=2 $ two 0.42 fingers at the shortest LVT length, 34k worst with M1 at ss
* dummy on side b
XM3 b on_b b vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 $ one finger of M1, takes its half of the charge
XM4 b on b vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 $ one finger of M2
.ends
