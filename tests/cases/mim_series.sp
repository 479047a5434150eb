* mim_capacitor_array stand-in: 2 pF in series with 0.5 ohm
.subckt mim_capacitor_array top bot
x1 top bot series_capacitor capacitance=2p resistance=0.5
.ends

* a capacitor in series with a resistor
.subckt series_capacitor top bot capacitance=1p resistance=1
c1 top mid {capacitance}
r1 mid bot {resistance}
.ends
