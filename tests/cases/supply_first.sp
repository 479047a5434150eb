* Supply ladder, first: 200 fF that follows VDD only while B3 is low, most in 000 fine low, the deck's first state
.param shunt_ff=200 sensitivity_b3_low=1 sensitivity_b3_high=0 sensitivity_step=-0.25
