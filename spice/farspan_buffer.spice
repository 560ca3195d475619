.subckt farspan_buffer INP INM OUT IBUF VDD VSS

* pfet bias from IBUF
* Every multiple device carries m as well as mult, because the kit's mult scales only the mismatch.
xpd IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6 ; gm/id about 15, so the tail still saturates near 0.1 v
xptail tail IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=21 m=21 ; 35 ua, the pair's white noise sets the calibration noise at vout

* input pair, wells on the common source
xinn fa INM tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=216 m=216 ; 8 na per square, l = 0.5 for drain resistance at code 256, where the pair keeps only 0.24 v when hot
xinp fb INP tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=216 m=216

* folded cascode, nfet mirror at the bottom
xnfa fa x sa VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10 ; low vdsat leaves room for the degeneration
xrsa sa VSS VSS sky130_fd_pr__res_high_po w=1 l=22 ; 7.5 kohm, 0.19 v at 25 ua, cuts the sink's noise to about that of the resistor
xnfb fb x sb VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10
xrsb sb VSS VSS sky130_fd_pr__res_high_po w=1 l=22
xnca x nc fa VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 ; l = 1 for gain, narrow so that a higher vgs lowers the fold nodes and leaves 0.13 v across the cascodes at full scale when hot
xncb y nc fb VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
xpsa pa pt ta VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 ; 6.8 ua keeps the fold pole clear of the wide pair's drains
xrta VDD ta VSS sky130_fd_pr__res_high_po w=1 l=91.2 ; 30 kohm, undegenerated these sources made 40 % of the noise
xpsb pb pt tb VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
xrtb VDD tb VSS sky130_fd_pr__res_high_po w=1 l=91.2
xpca x pc pa VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
xpcb y pc pb VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

* cascode and top source bias
xpbn nc IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.7 ua
xncd nc nc snc VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 55 mv of vdsat margin for the sinks at ff_hot
xrnc snc VSS VSS sky130_fd_pr__res_high_po w=1 l=343.4 ; same drop as the sinks' degeneration, so the margin tracks
xncs pc nc spc VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpc spc VSS VSS sky130_fd_pr__res_high_po w=1 l=343.4
xpcd pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, keeps the top sources saturated at ss_cold
xnts pt nc spt VSS sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpt spt VSS VSS sky130_fd_pr__res_high_po w=1 l=343.4
xptd pt pt td VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit of the top sources at its unit current
xrtd VDD td VSS sky130_fd_pr__res_high_po w=1 l=367.4 ; 120 kohm

* output stage
xpout OUT IBUF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=102 m=102 ; 170 ua, the nfet keeps 55 ua at full scale with -10 % bias, which holds the chord deviation
xnout OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=39 m=39 ; near weak inversion, keeps its gm with 62 mv across it at code 256

* miller compensation
xrz y z VSS sky130_fd_pr__res_high_po w=1 l=5 ; 2 kohm, puts the zero in the left half plane
xcc z OUT sky130_fd_pr__cap_mim_m3_1 w=87 l=87 ; 15 pf

* wire estimates
cw_inm INM VSS 5f
cw_tail tail VSS 100f ; includes the pair's n-well
cw_y y VSS 5f
cw_x x VSS 5f
cw_fa fa VSS 5f
cw_fb fb VSS 5f

.ends farspan_buffer
