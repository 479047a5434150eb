* ttd stand-in: v + 1000 v^5, whose IM3 rises 5 dB per dB and has no cubic region
* IN matched by 50 ohm to VSS, and OUT driven through 50 ohm by twice the transfer, which the matched
* load halves. ngspice takes a power of a negative x as that of |x|, so every power is written as a product.
.subckt ttd in out b1 b2 b3 vtune vdd vss
rin in vss 50
bemf emf vss v = 2*(v(in, vss) + 1000*v(in, vss)*v(in, vss)*v(in, vss)*v(in, vss)*v(in, vss))
rout emf out 50
.ends
