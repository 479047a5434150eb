* switch stand-in: 4.4 ohm from A to B in every state; 12 kohm from CTRL to a gate of 150 fF,
* with 2 fF across the resistor, as the rppd has to the substrate
.subckt switch a b ctrl vss
r1 a b 4.4
rgate ctrl gate 12k
cshunt ctrl gate 2f
cgate gate vss 150f
.ends
