* mos_capacitance_array stand-in: 20 to 68 fF with 38.2437 ohm, a Q of 10.2 at 68 fF
.subckt mos_capacitance_array line tune vss
x1 line tune vss tanh_varactor base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=38.2437
.ends

* C = base + span (1 + sense tanh((v(TUNE) - centre) / width)) from LINE, with a series resistor to VSS
.subckt tanh_varactor line tune vss base=20f span=24f centre=0.425 width=0.08 sense=1 resistance=10
c1 line mid c='base + span*(1 + sense*tanh((v(tune, vss) - centre)/width))'
r1 mid vss {resistance}
.ends
