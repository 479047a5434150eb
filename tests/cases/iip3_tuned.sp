* ttd stand-in: v + a3 v^3 with a3 = 2 (1 + 9 exp(-((VTUNE - 0.3) / 0.06)^2)), lowest intercept at 0.3 V
* IN matched by 50 ohm to VSS, and OUT driven through 50 ohm by twice the transfer, which the matched
* load halves. ngspice takes a power of a negative x as that of |x|, so every power is written as a product.
.subckt ttd in out b1 b2 b3 vtune vdd vss
rin in vss 50
bemf emf vss v = 2*(v(in, vss) + 2*(1 + 9*exp(-(v(vtune, vss) - 0.3)*(v(vtune, vss) - 0.3)/0.0036))*v(in, vss)*v(in, vss)*v(in, vss))
rout emf out 50
.ends
