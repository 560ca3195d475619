.subckt farspan_bias IBIAS VREF IBUF ICMP ITR8 ITR9 ITR10 ITR11 RT FB VDD VSS

* ibias mirrors
* Every multiple device carries m as well as mult, because the kit's mult scales only the mismatch.
xnd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/id about 10, 0.15 v of vdsat under the consumers' pfet diodes
xnbuf IBUF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncmp ICMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp pv IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 ua
xpv pv pv VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* v-to-i amplifier
xpt ta pv VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1 ua of tail
xpia la VREF ta ta sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 ; short and weakly inverted, so a 0.5 v input leaves the tail 0.3 v at ss_cold
xpib oa FB ta ta sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
xnla la la VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 db with the pair is enough for 1 % of current
xnlb oa la VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp oa VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3 pf dominant pole, 75 deg of margin at 1.7 mhz

* replica of the ladder unit, two of its segments in series for 4 r
xrr1 RT rm VSS sky130_fd_pr__res_high_po w=5.73 l=175.35
xrr2 rm VSS VSS sky130_fd_pr__res_high_po w=5.73 l=175.35

* reference current, vref / 4 r
xnv d oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 ; 32 units of the itr11 current
xpr d d VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 ; 1 to 4 mirror, 25 ua into the replica
xprt RT d VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16

* trim reference outputs
xn8 ITR8 oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xn9 ITR9 oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xn10 ITR10 oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xn11 ITR11 oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends farspan_bias
