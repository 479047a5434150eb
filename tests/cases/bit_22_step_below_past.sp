* Bit 22 stand-in with delay-arm cells of 2.6844 ps, a step of 21.4 ps by hand
.param junction_ff=97.52 through_ps=2.75 through_ohm=55 entry_ps=2.6844 delay_ps=2.6844 delay_ohm=55
.param through_loss_ohm=0.001 delay_loss_ohm=0.001
.param in_low_ff=0 in_high_ff=0 out_low_ff=0 out_high_ff=0
