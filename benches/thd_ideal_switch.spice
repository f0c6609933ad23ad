* switch cell as an ideal switch, for the distortion bench's diagnostic run
* Same ports and wire loads as cells/switch.cir, but no channel charge and a
* fixed on-resistance, so that the switches can add no distortion.
.subckt switch a b on on_b vdd vss
sideal a b on vss ideal_switch
.model ideal_switch sw vt={vdd/2} vh=0 ron=5k roff=1e13
c1 a vss 0.5f
c2 b vss 0.5f
.ends
