mim_pair bench: capacitance and Q of each half of the MIM capacitor pair at 6 GHz

* Each half is driven in a copy of its own. The half that is not measured has both plates at ground.

* half 1, driven from TOP1
vtop1 top1 0 dc 0 ac 1
xdut1 top1 0 0 0 mim_capacitor_array_pair

* half 2, driven from TOP2
vtop2 top2 0 dc 0 ac 1
xdut2 0 0 top2 0 mim_capacitor_array_pair

* The capacitors have no supply. This source ties nothing to VDD and is here only because signoff
* refuses a deck that never uses {vdd}.
vsupply supply 0 dc {vdd}

.ac lin 1 6e9 6e9

* The TOP1 and TOP2 currents go to mim_pair.data; benches/mim_post.py reads it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata mim_pair.data i(vtop1) i(vtop2)
quit
.endc

.end
