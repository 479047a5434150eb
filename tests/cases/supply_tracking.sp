* Supply ladder, tracking: 200 fF that follows VDD one for one in every state
.param shunt_ff=200 sensitivity_b3_low=1 sensitivity_b3_high=1 sensitivity_step=0
