varactor bench: capacitance and Q of the MOS varactor at 6 GHz, TUNE swept from 0 V to VDD

* LINE driven at 0 V DC, TUNE held at the step's voltage
.param tune=0
vline line 0 dc 0 ac 1
vtune tune 0 dc {tune}
xdut line tune 0 mos_capacitance_array

* supply level, read for the end of the sweep
vsupply supply 0 dc {vdd}

* Each step appends one row to varactor.data: the frequency, TUNE and VDD from the step's operating
* point, and the LINE current. benches/varactor_post.py reads it.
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
  wrdata varactor.data tune_volts supply_volts i(vline)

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
