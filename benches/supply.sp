supply bench: group delay of the delay line at 6 GHz in all sixteen states, at the nominal switch-gate supply and 10 % either side

* 50 ohm ports at 0 V DC
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 1 portnum 2 z0 50

* Coarse bits, fine end and stepped supply
* The bits come from logic on the switch-gate supply, so they step with it. VTUNE is held apart from VDD
* and stays at the corner's level.
.param bit1=0 bit2=0 bit3=0 fine=0 step=1
vb1 b1 0 dc {bit1*vdd*step}
vb2 b2 0 dc {bit2*vdd*step}
vb3 b3 0 dc {bit3*vdd*step}
vtune vtune 0 dc {fine*vdd}
vvdd vdd 0 dc {vdd*step}
xdut in out b1 b2 b3 vtune vdd 0 ttd

* Each state writes supply_B1B2B3_F_K.data at each supply, with F 0 for fine low and 1 for fine high, and K 0 for
* the nominal supply, 1 for 10 % down and 2 for 10 % up; benches/supply_post.py reads all 48. The three points are
* those of the fine bench around 6 GHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach b1 0 1
  foreach b2 0 1
    foreach b3 0 1
      foreach end 0 1
        alterparam bit1 = $b1
        alterparam bit2 = $b2
        alterparam bit3 = $b3
        alterparam fine = $end
        foreach supply 0 1 2
          if $supply = 0
            alterparam step = 1
          else
            if $supply = 1
              alterparam step = 0.9
            else
              alterparam step = 1.1
            end
          end
          reset
          sp lin 3 5.99e9 6.01e9
          wrdata supply_{$b1}{$b2}{$b3}_{$end}_{$supply}.data s_1_1 s_2_1 s_1_2 s_2_2
          destroy all
        end
      end
    end
  end
end
quit
.endc

.end
