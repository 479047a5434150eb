* ttd stand-in: a memoryless cubic, 0.5 v - 2 v^3 at OUT for v at IN, an intercept of 5.229 dBm by hand
.subckt ttd in out b1 b2 b3 vtune vdd vss
x1 in out vss cubic_two_port gain=0.5 cubic=-2
.ends

* IN matched by 50 ohm to VSS, and OUT driven through 50 ohm by twice gain v + cubic v^3, which the
* matched load halves. ngspice takes x^3 of a negative x as |x|^3, so the cube is written as a product.
.subckt cubic_two_port in out vss gain=1 cubic=0
rin in vss 50
bemf emf vss v = 2*(gain*v(in, vss) + cubic*v(in, vss)*v(in, vss)*v(in, vss))
rout emf out 50
.ends
