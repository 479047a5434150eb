iip3 bench: two-tone intercept of the delay line at 6 GHz, VTUNE swept through the varactors' threshold

* Two tones from a 50 ohm source
* A tone that offers P watts from 50 ohm has an open-circuit amplitude of 2 sqrt(2 * 50 * P), which is
* 2 sqrt(0.1 * 10^(L/10)) V for a level of L dBm. The port sees half of it when the line is matched.
.param tone_dbm=-20
.param tone_volts={2*sqrt(0.1*pwr(10, tone_dbm/10))}
vtone1 tone 0 dc 0 sin(0 {tone_volts} 5.95e9)
vtone2 drive tone dc 0 sin(0 {tone_volts} 6.05e9)
rsource drive in 50

* 50 ohm load, both ports at 0 V DC
rload out 0 50

* Coarse code, VTUNE and supply
* Every state passes six on switches and holds six off series and six off shunt switches on its path,
* so the states differ in the loss ahead of each nonlinear device. Code 000 puts the least loss ahead of
* the bits and the fine section's varactors, which gives it the lowest input-referred intercept.
.param bit1=0 bit2=0 bit3=0 tune=0
vb1 b1 0 dc {bit1*vdd}
vb2 b2 0 dc {bit2*vdd}
vb3 b3 0 dc {bit3*vdd}
vtune vtune 0 dc {tune}
vvdd vdd 0 dc {vdd}
xdut in out b1 b2 b3 vtune vdd 0 ttd

* Tighten Newton's tolerances, because the IM3 at -20 dBm is some 50 uV at OUT. With the defaults a
* known cubic's IM3 came out 0.05 dB low from errors of a few uV in each step's solution.
.options reltol=1e-6 vntol=1e-9

* Each run writes iip3_T_Ldbm.data, with T the VTUNE point as written below and L the level of each
* tone, and benches/iip3_post.py reads all 27. The intercept comes from -20 dBm and is checked at
* -10 dBm. At -3 dBm the two tones peak near 0.45 V at the ports, where the plan expects the off
* switches to start to conduct, so that level gives only the onset slope.
* The window runs from 10 to 30 ns. 20 ns is the common period of both tones, whose frequencies are
* multiples of 50 MHz, so 5.85, 5.95, 6.05 and 6.15 GHz fall on exact bins. The 10 ns before it are
* several time constants of a switch gate behind its 12 kohm feed.
* The run starts at 9.9 ns and stops at 30.1 ns because linearize extrapolates its first point and
* takes its last from the final step. Either one inside the window lifts the floor beside the tones
* from about -205 to -157 dBc.
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* Step the levels and VTUNE points, the point vdd at the corner's supply
foreach level -20 -10 -3
  foreach point 0 0.2 0.25 0.3 0.35 0.4 0.45 0.5 vdd
    alterparam tone_dbm = $level
    alterparam tune = $point
    reset
    tran 2e-12 30.1e-9 9.9e-9 2e-12
    linearize v(drive) v(out) v(vtune) v(vdd)
    wrdata iip3_{$point}_{$level}dbm.data v(drive) v(out) v(vtune) v(vdd)
    destroy all
  end
end
quit
.endc

.end
