* mim_capacitor_array stand-in: 1.79 pF in series with 0.2 ohm, 1789.67 fF at 6 GHz
.subckt mim_capacitor_array top bot
x1 top bot series_capacitor capacitance=1.79p resistance=0.2
.ends

* a capacitor in series with a resistor
.subckt series_capacitor top bot capacitance=1p resistance=1
c1 top mid {capacitance}
r1 mid bot {resistance}
.ends
