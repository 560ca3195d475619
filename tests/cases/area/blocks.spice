.subckt cell_a IN OUT VDD VSS
* a pair and its load
xn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3 ; three fingers
xp1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=4
+ l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 OUT mid VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ 4 kohm
xc1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
cwire OUT VSS 5f
.ends cell_a

.subckt top A B VDD VSS
xa1 A n1 VDD VSS cell_a
xa2 n1 B VDD VSS cell_a
rtrunk B B2 sky130_fd_pr__res_generic_m4 w=2 l=20
xinv B2 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends top
