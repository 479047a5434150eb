* spiral_pair stand-in: halves of unlike values, 250 pH and 0.4 ohm in half 1, 125 pH and 0.3 ohm in half 2
.subckt spiral_pair la1 lb1 la2 lb2 vss
xhalf1 la1 lb1 vss half inductance=250p resistance=0.4 ca=15f cb=9f
xhalf2 la2 lb2 vss half inductance=125p resistance=0.3 ca=7f cb=11f
.ends

.subckt half la lb vss inductance=1p resistance=1 ca=1f cb=1f
l1 la mid {inductance}
r1 mid lb {resistance}
ca la vss {ca}
cb lb vss {cb}
.ends
