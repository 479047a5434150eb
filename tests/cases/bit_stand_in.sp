* Bit stand-in: an ideal LC ladder with the trombone bits' ports, for the bench tests only

* The values come from the .param lines of one of the other bit_*.sp files, which a test puts after this file.
* Every cell is a pi section, so a cell's end capacitance adds to the node it meets.

* Ideal switch, 1 mohm on and 1 Tohm off, on when sense*v(ctl) is positive
* ngspice 45's sp analysis leaves its sw element off whatever the operating point, so the switch is a
* conductance in a B source, which the small-signal analyses linearise at the operating point.
.subckt bit_switch a b ctl vss params: sense=1
b1 a b i = v(a,b) * (1e3*u({sense}*v(ctl,vss)) + 1e-12)
.ends

* Pi cell of delay tau ps at impedance ohm
.subckt bit_cell a b vss params: tau=1 ohm=50
ca a vss {tau*0.5e-12/ohm}
l1 a b {tau*ohm*1e-12}
cb b vss {tau*0.5e-12/ohm}
.ends

* One end of an arm, in series while sense*sel is positive and grounding the arm otherwise
.subckt bit_arm_end a arm sel vss params: sense=1
xseries a arm sel vss bit_switch sense={sense}
xshunt arm vss sel vss bit_switch sense={-sense}
.ends

* Shunt capacitance of ff fF at a node while sense*sel is positive
.subckt bit_state_shunt a sel vss params: ff=0 sense=1
c1 a held {ff*1e-15}
xhold held vss sel vss bit_switch sense={sense}
.ends

.subckt bit_stand_in in out b vdd vss

* Select the delay arm above half the supply
bsel sel vss v = v(b) - v(vdd)/2

* Junction nodes, with a shunt of their own in each state
cin in vss {junction_ff*1e-15}
cout out vss {junction_ff*1e-15}
xin_low in sel vss bit_state_shunt ff={in_low_ff} sense=-1
xin_high in sel vss bit_state_shunt ff={in_high_ff} sense=1
xout_low out sel vss bit_state_shunt ff={out_low_ff} sense=-1
xout_high out sel vss bit_state_shunt ff={out_high_ff} sense=1

* Through arm: one cell and a loss resistor
xthrough_in in t1 sel vss bit_arm_end sense=-1
xthrough t1 t2 vss bit_cell tau={through_ps} ohm={through_ohm}
rthrough t2 t3 {through_loss_ohm}
xthrough_out out t3 sel vss bit_arm_end sense=-1

* Delay arm: an entry cell, eight cells and a loss resistor
xdelay_in in d0 sel vss bit_arm_end
xentry d0 d1 vss bit_cell tau={entry_ps} ohm={delay_ohm}
x2 d1 d2 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x3 d2 d3 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x4 d3 d4 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x5 d4 d5 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x6 d5 d6 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x7 d6 d7 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x8 d7 d8 vss bit_cell tau={delay_ps} ohm={delay_ohm}
x9 d8 d9 vss bit_cell tau={delay_ps} ohm={delay_ohm}
rdelay d9 d10 {delay_loss_ohm}
xdelay_out out d10 sel vss bit_arm_end
.ends

* Both cells are the same stand-in, so that either deck runs on any case
.subckt trombone_bit_11 in out b vdd vss
x1 in out b vdd vss bit_stand_in
.ends

.subckt trombone_bit_22 in out b vdd vss
x1 in out b vdd vss bit_stand_in
.ends
