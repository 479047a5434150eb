* spiral stand-in: 254.5 pH in series with 0.5 ohm from LA to LB, 10.54 % above the 230.24 pH of the test's drawn turn
.subckt spiral la lb vss
l1 la mid 254.5p
r1 mid lb 0.5
.ends
