* Bit stand-in with 13.29 fF more at IN with B low and 10.09 fF with B high, S11 of -21.9 and -23.5 dB by hand
.param junction_ff=97.52 through_ps=1.375 through_ohm=55 entry_ps=1.375 delay_ps=1.375 delay_ohm=55
.param through_loss_ohm=0.001 delay_loss_ohm=0.001
.param in_low_ff=13.29 in_high_ff=10.09 out_low_ff=0 out_high_ff=0
