* Test line, nominal but for a bit 3 of 26.0133 ps, which makes the largest step 0.2 ps longer than the fine range
.param step1_ps=11 step2_ps=22 step3_ps=26.0133
.param fine_ph=250 fine_low_ff=80 fine_high_ff=128 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
