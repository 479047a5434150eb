* Own case: a flat netlist in the form Magic writes, three 10 um switches of two 5 um fingers each, gates
* g1 to g3 fed through rppd, wired through metal resistors; 0.01 ohm straps join the drain and source of switches 1 and 2
.subckt strapped A B C D E F VSS
X0 a1 g1 b1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.9p ps=10.76u w=5u l=0.13u
X1 b1 g1 a1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X2 c1 g2 d1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.9p ps=10.76u w=5u l=0.13u
X3 d2 g2 c2 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 e1 g3 f1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.9p ps=10.76u w=5u l=0.13u
X5 f1 g3 e1 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X6 g1 CTRL VSS rppd l=23.085u w=0.5u
X7 g2 CTRL VSS rppd l=23.085u w=0.5u
X8 g3 CTRL VSS rppd l=23.085u w=0.5u
R0 A a1 0.112
R1 B b1 0.087
R2 C c1 0.1
R3 c1 c2 0.02
R4 d1 d2 0.02
R5 D d1 0.1
R6 c2 strap 0.005
R7 strap d2 0.005
R10 a1 b1 0.01
R8 e1 E 0.05
R9 f1 F 0.05
C0 A VSS 12.1f
C1 B VSS 11.9f
L0 A a1x 20p
.ends strapped
