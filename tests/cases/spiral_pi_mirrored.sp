* spiral stand-in: the pi of spiral_pi.sp with LA and LB exchanged, 20 fF at LA and 12 fF at LB
.subckt spiral la lb vss
r1 la mid 0.5
l1 mid lb 270p
ca la vss 20f
cb lb vss 12f
.ends
