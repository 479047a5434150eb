* switch stand-in: 4.4 ohm from A to B in every state; 12 kohm from CTRL to a gate of 150 fF
.subckt switch a b ctrl vss
r1 a b 4.4
rgate ctrl gate 12k
cgate gate vss 150f
.ends
