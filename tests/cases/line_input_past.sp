* Test line, matched, with 47.84 ohm in series at IN, which reflects -9.80 dB
.param step1_ps=11 step2_ps=22 step3_ps=22
.param fine_ph=137.5 fine_low_ff=55 fine_high_ff=55 fine_sense=1
.param input_ohm=47.84 output_ohm=0.001 arm_loss_ohm=0.001
