.subckt farspan_feedback OUT TAP GAIN2 VDD VSS

* feedback divider
* 10 kohm each, so that the divider adds about 19 nV/rtHz at the output at 125 C at gain 2
xrf OUT TAP VSS sky130_fd_pr__res_high_po w=4 l=122
xrg TAP g VSS sky130_fd_pr__res_high_po w=4 l=122

* span switch
xsw g gs VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; about 8 ohm, 0.08 % of rg

* span switch driver
xd1p gb GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n gb GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p gs gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n gs gb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_tap TAP VSS 5f
cw_g g VSS 5f

.ends farspan_feedback
