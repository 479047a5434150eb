* Supply ladder, inside: 216.9038 fF at twice the supply's step, a shift of 0.98 ps by hand
.param shunt_ff=216.9038 sensitivity_b3_low=2 sensitivity_b3_high=2 sensitivity_step=0
