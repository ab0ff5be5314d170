* Netlist case of tests/test_pattern_post.py: two thin devices, a thick one and a capacitor
.subckt nvreg8 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 SET RE WE ERASE CG SL VDD VSS
X0 da0 we_l D0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 SL sg_b sa0 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.5
X2 da0 fga0 sa0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.8
C0 fga0 CG 26.7f
.ends
