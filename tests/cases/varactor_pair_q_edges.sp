* mos_capacitance_array_pair stand-in: a Q of 9.8 in half 1 and 10.2 in half 2, both at 68 fF
.subckt mos_capacitance_array_pair line1 tune1 line2 tune2 vss
x1 line1 tune1 vss tanh_varactor base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=39.8047
x2 line2 tune2 vss tanh_varactor base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=38.2437
.ends

* C = base + span (1 + sense tanh((v(TUNE) - centre) / width)) from LINE, with a series resistor to VSS
.subckt tanh_varactor line tune vss base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=10
c1 line mid c='base + span*(1 + sense*tanh((v(tune, vss) - centre)/width))'
r1 mid vss {resistance}
.ends
