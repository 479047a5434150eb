* Test line, matched, with the bits lengthened to 11.02509, 22.05018 and 22.05018 ps for a range of 55.2 ps
.param step1_ps=11.02509 step2_ps=22.05018 step3_ps=22.05018
.param fine_ph=137.5 fine_low_ff=55 fine_high_ff=55 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
