switch_pair bench: admittances of each half at 6 GHz, on and off, and the gate resistance at 100 MHz

* The half that is not measured is in the same state, with its ports at ground.

* control levels
vctrl_on ctrl_on 0 dc {vdd}
vctrl_off ctrl_off 0 dc 0

* half 1 on, driven from A1
va1_on a1_on 0 dc 0 ac 1
vb1_on b1_on 0 dc 0
xon1 a1_on b1_on ctrl_on 0 0 ctrl_on 0 switch_pair

* half 1 off, driven from A1
va1_offa a1_offa 0 dc 0 ac 1
vb1_offa b1_offa 0 dc 0
xoffa1 a1_offa b1_offa ctrl_off 0 0 ctrl_off 0 switch_pair

* half 1 off, driven from B1
va1_offb a1_offb 0 dc 0
vb1_offb b1_offb 0 dc 0 ac 1
xoffb1 a1_offb b1_offb ctrl_off 0 0 ctrl_off 0 switch_pair

* half 1 on, driven from CTRL1
va1_gate a1_gate 0 dc 0
vb1_gate b1_gate 0 dc 0
vctrl1_gate ctrl1_gate 0 dc {vdd} ac 1
xgate1 a1_gate b1_gate ctrl1_gate 0 0 ctrl_on 0 switch_pair

* half 2 on, driven from A2
va2_on a2_on 0 dc 0 ac 1
vb2_on b2_on 0 dc 0
xon2 0 0 ctrl_on a2_on b2_on ctrl_on 0 switch_pair

* half 2 off, driven from A2
va2_offa a2_offa 0 dc 0 ac 1
vb2_offa b2_offa 0 dc 0
xoffa2 0 0 ctrl_off a2_offa b2_offa ctrl_off 0 switch_pair

* half 2 off, driven from B2
va2_offb a2_offb 0 dc 0
vb2_offb b2_offb 0 dc 0 ac 1
xoffb2 0 0 ctrl_off a2_offb b2_offb ctrl_off 0 switch_pair

* half 2 on, driven from CTRL2
va2_gate a2_gate 0 dc 0
vb2_gate b2_gate 0 dc 0
vctrl2_gate ctrl2_gate 0 dc {vdd} ac 1
xgate2 0 0 ctrl_on a2_gate b2_gate ctrl2_gate 0 switch_pair

.ac lin 1 6e9 6e9

* The A and B currents at 6 GHz go to switch_pair.data, and the CTRL currents at 100 MHz to
* switch_pair_gate.data; benches/switch_post.py reads both.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata switch_pair.data
+ i(va1_on) i(vb1_on) i(va1_offa) i(vb1_offa) i(va1_offb) i(vb1_offb)
+ i(va2_on) i(vb2_on) i(va2_offa) i(vb2_offa) i(va2_offb) i(vb2_offb)

* gate run
ac lin 1 100e6 100e6
wrdata switch_pair_gate.data i(vctrl1_gate) i(vctrl2_gate)
quit
.endc

.end
