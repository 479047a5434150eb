* Supply ladder, plain: no shunt, so nothing follows VDD
.param shunt_ff=0 sensitivity_b3_low=0 sensitivity_b3_high=0 sensitivity_step=0
