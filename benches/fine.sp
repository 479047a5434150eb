fine bench: group delay of the delay line at 6 GHz in all sixteen states

* 50 ohm ports at 0 V DC
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout out 0 dc 0 ac 1 portnum 2 z0 50

* Coarse bits, fine end and supply
.param bit1=0 bit2=0 bit3=0 fine=0
vb1 b1 0 dc {bit1*vdd}
vb2 b2 0 dc {bit2*vdd}
vb3 b3 0 dc {bit3*vdd}
vtune vtune 0 dc {fine*vdd}
vvdd vdd 0 dc {vdd}
xdut in out b1 b2 b3 vtune vdd 0 ttd

* Each state writes fine_B1B2B3_F.data, with F 0 for fine low and 1 for fine high;
* benches/fine_post.py reads all sixteen. The three points are those of the sparam bench around 6 GHz.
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
        reset
        sp lin 3 5.99e9 6.01e9
        wrdata fine_{$b1}{$b2}{$b3}_{$end}.data s_1_1 s_2_1 s_1_2 s_2_2
        destroy all
      end
    end
  end
end
quit
.endc

.end
