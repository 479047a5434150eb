* Test line, with a fine section fixed at 250 pH and 175.41 fF per node, whose ripple spreads the delay by 14.7 % of the range
.param step1_ps=11 step2_ps=22 step3_ps=22
.param fine_ph=250 fine_low_ff=175.41 fine_high_ff=175.41 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
