* Supply ladder, past: 228.1994 fF at twice the supply's step, a shift of 1.02 ps by hand
.param shunt_ff=228.1994 sensitivity_b3_low=2 sensitivity_b3_high=2 sensitivity_step=0
