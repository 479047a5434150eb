spiral bench: inductance, resistance and capacitance at 1 GHz, and Q at 6 GHz

* driven from LA, LB at AC ground
va la 0 dc 0 ac 1
vb lb 0 dc 0
xdut la lb 0 spiral

.ac lin 1 1e9 1e9

* The LA and LB currents at 1 GHz go to spiral.data, and those at 6 GHz to spiral_6g.data;
* benches/spiral_post.py reads both.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata spiral.data i(va) i(vb)

* Q run
ac lin 1 6e9 6e9
wrdata spiral_6g.data i(va) i(vb)
quit
.endc

.end
