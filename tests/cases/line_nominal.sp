* Test line, nominal: bits of 11, 22 and 22 ps, and the plan's fine section of 250 pH swinging 80 to 128 fF per node
.param step1_ps=11 step2_ps=22 step3_ps=22
.param fine_ph=250 fine_low_ff=80 fine_high_ff=128 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
