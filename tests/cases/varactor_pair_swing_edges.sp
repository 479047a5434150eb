* mos_capacitance_array_pair stand-in: a swing of 44.46 fF in half 1 and 43.46 fF in half 2
.subckt mos_capacitance_array_pair line1 tune1 line2 tune2 vss
x1 line1 tune1 vss tanh_varactor base=20f span=22.25f centre=0.425 width=0.08 sense=1 resistance=10
x2 line2 tune2 vss tanh_varactor base=20f span=21.75f centre=0.425 width=0.08 sense=1 resistance=10
.ends

* C = base + span (1 + sense tanh((v(TUNE) - centre) / width)) from LINE, with a series resistor to VSS
.subckt tanh_varactor line tune vss base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=10
c1 line mid c='base + span*(1 + sense*tanh((v(tune, vss) - centre)/width))'
r1 mid vss {resistance}
.ends
