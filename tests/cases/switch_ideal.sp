* switch stand-in: 4.4 ohm when CTRL is high; 40 fF at A, 25 fF at B and 28 fF from A to B when it is low
* The gate: 12 kohm from CTRL to a gate node with 150 fF to VSS, and 20 fF to each of A and B when CTRL is high.

* Use B-sources, not sw switches: in ngspice 45 an sw switch reads open in an AC analysis
* even where the operating point closed it.
.subckt switch a b ctrl vss
bon a b i = v(ctrl, vss) > 0.6 ? v(a, b) / 4.4 : 0
bca a a_cap i = v(a, a_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
bcb b b_cap i = v(b, b_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
bcab a ab_cap i = v(a, ab_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
ca a_cap vss 40f
cb b_cap vss 25f
cab ab_cap b 28f

* gate network
rgate ctrl gate 12k
cgate gate vss 150f
bga a ga_cap i = v(a, ga_cap) * (v(ctrl, vss) > 0.6 ? 1e6 : 1e-12)
bgb b gb_cap i = v(b, gb_cap) * (v(ctrl, vss) > 0.6 ? 1e6 : 1e-12)
cga ga_cap gate 20f
cgb gb_cap gate 20f
.ends
