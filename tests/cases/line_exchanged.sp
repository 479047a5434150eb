* Test line, with the fine ends exchanged: 128 fF per node at VTUNE low and 80 fF at VTUNE high
.param step1_ps=11 step2_ps=22 step3_ps=22
.param fine_ph=250 fine_low_ff=80 fine_high_ff=128 fine_sense=-1
.param input_ohm=0.001 output_ohm=0.001 arm_loss_ohm=0.001
