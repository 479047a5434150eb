switch bench: admittances at 6 GHz, on and off, and the gate resistance at 100 MHz

* control levels
vctrl_on ctrl_on 0 dc {vdd}
vctrl_off ctrl_off 0 dc 0

* on, driven from A
va_on a_on 0 dc 0 ac 1
vb_on b_on 0 dc 0
xon a_on b_on ctrl_on 0 switch

* off, driven from A
va_offa a_offa 0 dc 0 ac 1
vb_offa b_offa 0 dc 0
xoffa a_offa b_offa ctrl_off 0 switch

* off, driven from B
va_offb a_offb 0 dc 0
vb_offb b_offb 0 dc 0 ac 1
xoffb a_offb b_offb ctrl_off 0 switch

* on, driven from CTRL
va_gate a_gate 0 dc 0
vb_gate b_gate 0 dc 0
vctrl_gate ctrl_gate 0 dc {vdd} ac 1
xgate a_gate b_gate ctrl_gate 0 switch

.ac lin 1 6e9 6e9

* The A and B currents at 6 GHz go to switch.data, and the CTRL current at 100 MHz to switch_gate.data;
* benches/switch_post.py reads both.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata switch.data i(va_on) i(vb_on) i(va_offa) i(vb_offa) i(va_offb) i(vb_offb)

* gate run
ac lin 1 100e6 100e6
wrdata switch_gate.data i(vctrl_gate)
quit
.endc

.end
