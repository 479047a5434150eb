trombone_bit_11 bench: S-parameters of the bit from 1 to 13 GHz with B low and with B high

* 50 ohm ports at 0 V DC
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 1 portnum 2 z0 50

* A bit sits in the line between two junction sections, where each of its junction nodes meets half a
* lead section, 243.8 pH at 6 GHz (the lead_half spiral of [chosen] in study/line.toml). The fixture gives
* each port that half section as an ideal lossless inductor, so that the figures are the bit's own.
lin in bit_in 243.8p
lout out bit_out 243.8p

* Arm select and supply
.param bit=0
vb b 0 dc {bit*vdd}
vvdd vdd 0 dc {vdd}
xdut bit_in bit_out b vdd 0 trombone_bit_11

* Each state writes bit_B.data, with B 0 for the through arm and 1 for the delay arm;
* benches/bit_post.py reads both. The 10 MHz step puts 2, 6, 10 and 12 GHz on the grid.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach state 0 1
  alterparam bit = $state
  reset
  sp lin 1201 1e9 13e9
  wrdata bit_{$state}.data s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
quit
.endc

.end
