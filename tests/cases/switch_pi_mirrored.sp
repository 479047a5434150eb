* switch stand-in: capacitors of 25 fF at A, 40 fF at B and 28 fF from A to B; 12 kohm from CTRL to a gate of 150 fF
.subckt switch a b ctrl vss
ca a vss 25f
cb b vss 40f
cab a b 28f
rgate ctrl gate 12k
cgate gate vss 150f
.ends
