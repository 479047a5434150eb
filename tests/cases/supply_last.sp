* Supply ladder, last: 200 fF that follows VDD only while B3 is high, most in 111 fine high, the deck's last state
.param shunt_ff=200 sensitivity_b3_low=0 sensitivity_b3_high=0.25 sensitivity_step=1
