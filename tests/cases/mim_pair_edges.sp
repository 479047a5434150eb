* mim_capacitor_array_pair stand-in: 1809.66 fF at 6 GHz in half 1 and 1789.67 fF in half 2
.subckt mim_capacitor_array_pair top1 bot1 top2 bot2
x1 top1 bot1 series_capacitor capacitance=1.81p resistance=0.2
x2 top2 bot2 series_capacitor capacitance=1.79p resistance=0.2
.ends

* a capacitor in series with a resistor
.subckt series_capacitor top bot capacitance=1p resistance=1
c1 top mid {capacitance}
r1 mid bot {resistance}
.ends
