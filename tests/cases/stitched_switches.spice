* Own case: a stitched bit in the form python/suwline/extraction.py writes, two series switches of one cell whose
* own netlist wires A to B through its channel resistor, and a strap of two 0.01 ohm wires from XSTA's B to IN
.subckt switch_w100 A B CTRL VSS
X0 A g B VSS sg13_lv_nmos w=5u l=0.13u
R0 A B 0.5
X1 g CTRL VSS rppd l=23.085u w=0.5u
.ends switch_w100
.subckt bit IN OUT B VDD VSS
XSDA IN n1 ON VSS switch_w100
XSTA IN n2 OFF VSS switch_w100
XL1 n1 OUT VSS inductor2 w=8u s=2u d=29u nr_r=2 ldc=200p ext=1
R1 n2 strap 0.01
R2 strap IN 0.01
C1 n1 VSS 1f
.ends bit
