* mim_capacitor_array_pair stand-in: the halves of mim_pair_ideal.sp exchanged
.subckt mim_capacitor_array_pair top1 bot1 top2 bot2
x1 top1 bot1 series_capacitor capacitance=2.2p resistance=0.4
x2 top2 bot2 series_capacitor capacitance=2p resistance=0.5
.ends

* a capacitor in series with a resistor
.subckt series_capacitor top bot capacitance=1p resistance=1
c1 top mid {capacitance}
r1 mid bot {resistance}
.ends
