* switch_pair stand-in: halves of unlike values, each a resistor when on and capacitors when off,
* with a gate resistor of 12 kohm in half 1 and 15 kohm in half 2
.subckt switch_pair a1 b1 ctrl1 a2 b2 ctrl2 vss
xhalf1 a1 b1 ctrl1 vss half ron=4.4 ca=40f cb=25f cab=28f rgate=12k cgate=150f
xhalf2 a2 b2 ctrl2 vss half ron=6.2 ca=33f cb=47f cab=19f rgate=15k cgate=120f
.ends

* Use B-sources, not sw switches: in ngspice 45 an sw switch reads open in an AC analysis
* even where the operating point closed it.
.subckt half a b ctrl vss ron=1 ca=1f cb=1f cab=1f rgate=1k cgate=1f
bon a b i = v(ctrl, vss) > 0.6 ? v(a, b) / {ron} : 0
bca a a_cap i = v(a, a_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
bcb b b_cap i = v(b, b_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
bcab a ab_cap i = v(a, ab_cap) * (v(ctrl, vss) > 0.6 ? 1e-12 : 1e6)
ca a_cap vss {ca}
cb b_cap vss {cb}
cab ab_cap b {cab}

* gate network, with 20 fF to each of A and B when on
rgate ctrl gate {rgate}
cgate gate vss {cgate}
bga a ga_cap i = v(a, ga_cap) * (v(ctrl, vss) > 0.6 ? 1e6 : 1e-12)
bgb b gb_cap i = v(b, gb_cap) * (v(ctrl, vss) > 0.6 ? 1e6 : 1e-12)
cga ga_cap gate 20f
cgb gb_cap gate 20f
.ends
