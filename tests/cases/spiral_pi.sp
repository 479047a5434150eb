* spiral stand-in: 270 pH in series with 0.5 ohm from LA to LB, 12 fF from LA and 20 fF from LB to VSS
.subckt spiral la lb vss
l1 la mid 270p
r1 mid lb 0.5
ca la vss 12f
cb lb vss 20f
.ends
