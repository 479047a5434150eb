spiral_pair bench: each half's inductance, resistance and capacitance at 1 GHz, and Q at 6 GHz

* The half that is not measured has its ports at ground.

* half 1, driven from LA1
va1 la1 0 dc 0 ac 1
vb1 lb1 0 dc 0
xdut1 la1 lb1 0 0 0 spiral_pair

* half 2, driven from LA2
va2 la2 0 dc 0 ac 1
vb2 lb2 0 dc 0
xdut2 0 0 la2 lb2 0 spiral_pair

.ac lin 1 1e9 1e9

* The LA and LB currents at 1 GHz go to spiral_pair.data, and those at 6 GHz to spiral_pair_6g.data;
* benches/spiral_post.py reads both.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata spiral_pair.data i(va1) i(vb1) i(va2) i(vb2)

* Q run
ac lin 1 6e9 6e9
wrdata spiral_pair_6g.data i(va1) i(vb1) i(va2) i(vb2)
quit
.endc

.end
