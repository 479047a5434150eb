* Bit 11 stand-in with a through cell of 11.5872 ps, 2.10 ps of spread with B low by hand
.param junction_ff=97.52 through_ps=11.5872 through_ohm=55 entry_ps=2.54589 delay_ps=2.54589 delay_ohm=55
.param through_loss_ohm=0.001 delay_loss_ohm=0.001
.param in_low_ff=0 in_high_ff=0 out_low_ff=0 out_high_ff=0
