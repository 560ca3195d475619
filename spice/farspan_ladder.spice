.subckt farspan_ladder OUT N8 N9 N10 VREF VREFN VSS H0 L0 H1 L1 H2 L2 H3 L3 H4 L4 H5 L5 H6 L6 H7 L7 H8 L8 H9 L9 H10 L10 H11 L11 HT LT

* Unit lengths come from layout/farspan_ladder.py, which counts the drawn wire and the switch of
* every leg and series unit. Each series unit pair carries the same total, each leg twice that,
* and each series unit's stubs carry about half its leg's wire, so the ratio holds at 125 c too.
* A series dummy switch was not used because its resistance follows the node voltage and breaks
* superposition (0.26 LSB of lower-byte INL at ff_hot).

* leg 0
xru0a n0 m0 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250 ; 5 kohm unit, two 10 kohm segments, 2060 um2 of body for 0.05 % matching
xru0b n0 m0 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250
xrl0a m0 s0 VSS sky130_fd_pr__res_high_po w=5.73 l=175.245
xrl0b m0 s0 VSS sky130_fd_pr__res_high_po w=5.73 l=175.245
xsr0 s0 H0 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58 ; 1.87 x the vrefn side, equal and opposite ron error at ss_cold and ff_hot
xsg0 s0 L0 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; about 5 ohm, keeps the ron difference within 1.7 ohm

* leg 1
xru1a n1 m1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xru1b n1 m1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xrl1a m1 s1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xrl1b m1 s1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xsr1 s1 H1 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg1 s1 L1 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 2
xru2a n2 m2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250
xru2b n2 m2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250
xrl2a m2 s2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250
xrl2b m2 s2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.250
xsr2 s2 H2 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg2 s2 L2 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 3
xru3a n3 m3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xru3b n3 m3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.260
xrl3a m3 s3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.265
xrl3b m3 s3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.265
xsr3 s3 H3 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg3 s3 L3 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 4
xru4a n4 m4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xru4b n4 m4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xrl4a m4 s4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xrl4b m4 s4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xsr4 s4 H4 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg4 s4 L4 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 5
xru5a n5 m5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xru5b n5 m5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xrl5a m5 s5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xrl5b m5 s5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xsr5 s5 H5 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg5 s5 L5 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 6
xru6a n6 m6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xru6b n6 m6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xrl6a m6 s6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xrl6b m6 s6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.275
xsr6 s6 H6 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg6 s6 L6 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 7
xru7a n7 m7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xru7b n7 m7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xrl7a m7 s7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xrl7b m7 s7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.285
xsr7 s7 H7 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg7 s7 L7 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 8
xru8a N8 m8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.290
xru8b N8 m8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.290
xrl8a m8 s8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.290
xrl8b m8 s8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.290
xsr8 s8 H8 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg8 s8 L8 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 9
xru9a N9 m9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xru9b N9 m9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xrl9a m9 s9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.305
xrl9b m9 s9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.305
xsr9 s9 H9 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg9 s9 L9 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 10
xru10a N10 m10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xru10b N10 m10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xrl10a m10 s10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.295
xrl10b m10 s10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.295
xsr10 s10 H10 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg10 s10 L10 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg 11
xru11a OUT m11 VSS sky130_fd_pr__res_high_po w=5.73 l=175.310
xru11b OUT m11 VSS sky130_fd_pr__res_high_po w=5.73 l=175.310
xrl11a m11 s11 VSS sky130_fd_pr__res_high_po w=5.73 l=175.310
xrl11b m11 s11 VSS sky130_fd_pr__res_high_po w=5.73 l=175.310
xsr11 s11 H11 VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg11 s11 L11 VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* leg T
xruTa n0 mT VSS sky130_fd_pr__res_high_po w=5.73 l=175.240
xruTb n0 mT VSS sky130_fd_pr__res_high_po w=5.73 l=175.240
xrlTa mT sT VSS sky130_fd_pr__res_high_po w=5.73 l=175.235
xrlTb mT sT VSS sky130_fd_pr__res_high_po w=5.73 l=175.235
xsrT sT HT VREF VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsgT sT LT VREFN VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* series units
xrs0a n0 n1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.345
xrs0b n0 n1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.345
xrs1a n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xrs1b n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.300
xrs2a n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.335
xrs2b n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.335
xrs3a n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.350
xrs3b n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.350
xrs4a n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.360
xrs4b n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.360
xrs5a n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.325
xrs5b n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.325
xrs6a n6 n7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.360
xrs6b n6 n7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.360
xrs7a n7 N8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.355
xrs7b n7 N8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.355
xrs8a N8 N9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.375
xrs8b N8 N9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.375
xrs9a N9 N10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.365
xrs9b N9 N10 VSS sky130_fd_pr__res_high_po w=5.73 l=175.365
xrs10a N10 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=175.380
xrs10b N10 OUT VSS sky130_fd_pr__res_high_po w=5.73 l=175.380

.ends farspan_ladder
