* mos_capacitance_array_pair stand-in: halves of unlike values, 20 to 68 fF with 10 ohm in half 1
* and 16 to 62 fF around 0.325 V with 20 ohm in half 2
.subckt mos_capacitance_array_pair line1 tune1 line2 tune2 vss
x1 line1 tune1 vss tanh_varactor base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=10
x2 line2 tune2 vss tanh_varactor base=16f span=23f centre=0.325 width=0.1 sense=1 resistance=20
.ends

* C = base + span (1 + sense tanh((v(TUNE) - centre) / width)) from LINE, with a series resistor to VSS
.subckt tanh_varactor line tune vss base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=10
c1 line mid c='base + span*(1 + sense*tanh((v(tune, vss) - centre)/width))'
r1 mid vss {resistance}
.ends
