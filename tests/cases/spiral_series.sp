* spiral stand-in: 270 pH in series with 0.5 ohm from LA to LB, nothing to VSS
.subckt spiral la lb vss
l1 la mid 270p
r1 mid lb 0.5
.ends
