* Supply test ladder: eight matched 2.75 ps cells with the delay line's ports, and a shunt that follows VDD in the middle

* The shunt's values come from the .param lines of one of the other supply_*.sp files, which a test puts after this
* file. The shunt capacitor is a behavioural one, which ngspice 45 takes at its operating point in the sp analysis,
* so each supply step reads the capacitance at its own VDD.

* Matched cell of 2.75 ps at 50 ohm
.subckt supply_cell a b vss
ca a vss 27.5f
l1 a b 137.5p
cb b vss 27.5f
.ends

* Shunt of shunt_ff at 1.2 V, moving by its sensitivity times the relative step of VDD
* The sensitivity is sensitivity_b3_low or sensitivity_b3_high by B3, times 1 + sensitivity_step for each of B1,
* B2 and VTUNE that is high. A control is high above half the supply, as the test line selects.
.subckt supply_shunt node b1 b2 b3 vtune vdd vss
bhigh high vss v = u(v(b1) - v(vdd)/2) + u(v(b2) - v(vdd)/2) + u(v(vtune) - v(vdd)/2)
bsense sense vss v = ({sensitivity_b3_low}*u(v(vdd)/2 - v(b3)) + {sensitivity_b3_high}*u(v(b3) - v(vdd)/2))*(1 + {sensitivity_step}*v(high))
c1 node vss c='shunt_ff*1e-15*(1 + v(sense)*(v(vdd)/1.2 - 1))'
.ends

.subckt ttd in out b1 b2 b3 vtune vdd vss

* Four cells, the shunt, and four cells
x1 in n1 vss supply_cell
x2 n1 n2 vss supply_cell
x3 n2 n3 vss supply_cell
x4 n3 n4 vss supply_cell
xshunt n4 b1 b2 b3 vtune vdd vss supply_shunt
x5 n4 n5 vss supply_cell
x6 n5 n6 vss supply_cell
x7 n6 n7 vss supply_cell
x8 n7 out vss supply_cell
.ends
