* Test line: an ideal LC ladder with the delay line's ports, for the bench tests only

* The values come from the .param lines of one of the line_*.sp files, which a test puts after this file.
* Every cell is a pi section, so two cells that meet at a node add their end capacitances there.

* Ideal switch, 1 mohm on and 1 Tohm off, on when sense*v(ctl) is positive
* ngspice 45's sp analysis leaves its sw element off whatever the operating point, so the switch is a
* conductance in a B source, which the small-signal analyses linearise at the operating point.
.subckt line_switch a b ctl vss params: sense=1
b1 a b i = v(a,b) * (1e3*u({sense}*v(ctl,vss)) + 1e-12)
.ends

* Matched cell of delay tau ps at 50 ohm
.subckt line_cell a b vss params: tau=2.75
ca a vss {tau*1e-14}
l1 a b {tau*5e-11}
cb b vss {tau*1e-14}
.ends

* Fine cell, fine_low_ff per node, and fine_high_ff while ctl is positive
.subckt line_fine_cell a b ctl vss
ca a vss {fine_low_ff*0.5e-15}
l1 a b {fine_ph*1e-12}
cb b vss {fine_low_ff*0.5e-15}
xa a xa ctl vss line_switch
cxa xa vss {(fine_high_ff - fine_low_ff)*0.5e-15}
xb b xb ctl vss line_switch
cxb xb vss {(fine_high_ff - fine_low_ff)*0.5e-15}
.ends

* One end of a delay arm, in series while sel is positive and grounding the arm otherwise
.subckt line_arm_end a arm sel vss
xseries a arm sel vss line_switch
xshunt arm vss sel vss line_switch sense=-1
.ends

* Bit 1: through arm of no cells, delay arm of four cells and a loss resistor
.subckt line_bit1 a b sel vss
xthrough a b sel vss line_switch sense=-1
xentry a e1 sel vss line_arm_end
x1 e1 n1 vss line_cell tau={step1_ps/4}
x2 n1 n2 vss line_cell tau={step1_ps/4}
x3 n2 n3 vss line_cell tau={step1_ps/4}
x4 n3 n4 vss line_cell tau={step1_ps/4}
rloss n4 e2 {arm_loss_ohm}
xexit b e2 sel vss line_arm_end
.ends

* Bits 2 and 3: through arm of no cells, delay arm of eight cells
.subckt line_bit8 a b sel vss params: step=22
xthrough a b sel vss line_switch sense=-1
xentry a e1 sel vss line_arm_end
x1 e1 n1 vss line_cell tau={step/8}
x2 n1 n2 vss line_cell tau={step/8}
x3 n2 n3 vss line_cell tau={step/8}
x4 n3 n4 vss line_cell tau={step/8}
x5 n4 n5 vss line_cell tau={step/8}
x6 n5 n6 vss line_cell tau={step/8}
x7 n6 n7 vss line_cell tau={step/8}
x8 n7 e2 vss line_cell tau={step/8}
xexit b e2 sel vss line_arm_end
.ends

.subckt ttd in out b1 b2 b3 vtune vdd vss

* Select levels at half the supply
bsel1 sel1 vss v = v(b1) - v(vdd)/2
bsel2 sel2 vss v = v(b2) - v(vdd)/2
bsel3 sel3 vss v = v(b3) - v(vdd)/2
bfine ctl vss v = {fine_sense}*(v(vtune) - v(vdd)/2)

* Coarse section with a lead cell of 2.75 ps before, between and after the bits
rin in n0 {input_ohm}
xlead0 n0 j1 vss line_cell
xbit1 j1 j2 sel1 vss line_bit1
xlead1 j2 j3 vss line_cell
xbit2 j3 j4 sel2 vss line_bit8 step={step2_ps}
xlead2 j4 j5 vss line_cell
xbit3 j5 j6 sel3 vss line_bit8 step={step3_ps}
xlead3 j6 f0 vss line_cell

* Fine section of twelve cells
xfine1 f0 f1 ctl vss line_fine_cell
xfine2 f1 f2 ctl vss line_fine_cell
xfine3 f2 f3 ctl vss line_fine_cell
xfine4 f3 f4 ctl vss line_fine_cell
xfine5 f4 f5 ctl vss line_fine_cell
xfine6 f5 f6 ctl vss line_fine_cell
xfine7 f6 f7 ctl vss line_fine_cell
xfine8 f7 f8 ctl vss line_fine_cell
xfine9 f8 f9 ctl vss line_fine_cell
xfine10 f9 f10 ctl vss line_fine_cell
xfine11 f10 f11 ctl vss line_fine_cell
xfine12 f11 f12 ctl vss line_fine_cell
rout f12 out {output_ohm}
.ends
