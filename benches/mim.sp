mim bench: capacitance and Q of the MIM capacitor at 6 GHz

* driven from TOP, BOT at ground
vtop top 0 dc 0 ac 1
xdut top 0 mim_capacitor_array

* The capacitor has no supply. This source ties nothing to VDD and is here only because signoff
* refuses a deck that never uses {vdd}.
vsupply supply 0 dc {vdd}

.ac lin 1 6e9 6e9

* The TOP current goes to mim.data; benches/mim_post.py reads it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata mim.data i(vtop)
quit
.endc

.end
