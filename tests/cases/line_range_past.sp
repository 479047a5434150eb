* Test line, matched, with the bits shortened to 10.94541, 21.89082 and 21.89082 ps for a range of 54.8 ps
.param step1_ps=10.94541 step2_ps=21.89082 step3_ps=21.89082
.param fine_ph=137.5 fine_low_ff=55 fine_high_ff=55 fine_sense=1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
