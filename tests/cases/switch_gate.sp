* switch stand-in: 4.4 ohm from A to B in every state; 5 kohm from CTRL to a gate node with 100 fF to VSS and 30 fF to each of A and B
.subckt switch a b ctrl vss
r1 a b 4.4
rgate ctrl gate 5k
cgate gate vss 100f
cga gate a 30f
cgb gate b 30f
.ends
