* Test line, nominal but for a bit 1 of 13 ps, 2 ps off the code table
.param step1_ps=13 step2_ps=22 step3_ps=22
.param fine_ph=250 fine_low_ff=80 fine_high_ff=128 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
