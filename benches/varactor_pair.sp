varactor_pair bench: capacitance and Q of each half of the MOS varactor pair at 6 GHz, TUNE swept from 0 V to VDD

* Each half is driven in a copy of its own. The half that is not measured has its TUNE on the same
* level and its LINE at ground.
.param tune=0
vtune tune 0 dc {tune}

* half 1, driven from LINE1
vline1 line1 0 dc 0 ac 1
xdut1 line1 tune 0 tune 0 mos_capacitance_array_pair

* half 2, driven from LINE2
vline2 line2 0 dc 0 ac 1
xdut2 0 tune line2 tune 0 mos_capacitance_array_pair

* supply level, read for the end of the sweep
vsupply supply 0 dc {vdd}

* Each step appends one row to varactor_pair.data: the frequency, TUNE and VDD from the step's operating
* point, and the LINE1 and LINE2 currents. benches/varactor_post.py reads it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read VDD
op
set op_plot = $curplot
setplot new
set sweep_plot = $curplot
let supply = {$op_plot}.v(supply)

* Step TUNE on the 50 mV grid, and put VDD in place of the first grid point that is not 1 mV below it,
* so that VDD is always the last point and is never taken twice.
let step = 0
let volts = 0
while volts < supply
  let volts = step * 0.05
  if volts > supply - 1e-3
    let volts = supply
  end

  * measure the step
  alterparam tune = $&volts
  reset
  op
  set op_plot = $curplot
  ac lin 1 6e9 6e9
  let tune_volts = {$op_plot}.v(tune)
  let supply_volts = {$op_plot}.v(supply)
  wrdata varactor_pair.data tune_volts supply_volts i(vline1) i(vline2)

  * Append the later steps without a header. The first step writes the file anew, so no row of an
  * earlier run stays in it.
  set appendwrite
  unset wr_vecnames

  setplot $sweep_plot
  let step = step + 1
end
quit
.endc

.end
