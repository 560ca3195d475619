.subckt farspan_core VDD VSS VREF VREFN IBIAS VOUT CLK CLKI
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 BT
+ T8_1 T8_2 T8_4 T8_8 T8_16 T8_H T9_1 T9_2 T9_4 T9_8 T9_16 T9_H T10_1
+ T10_2 T10_4 T10_8 T10_16 T10_H T11_1 T11_2 T11_4 T11_8 T11_16 T11_H AZ FAST BLANK STROBE
+ CALEN GAIN2 DEC

* bias
xbias IBIAS VREF IBUF ICMP ITR8 ITR9 ITR10 ITR11 RT RT VDD VSS farspan_bias

* reference trunks from the pins to the ladder's star points, met4 estimates until the top level
* is drawn, 0.0093 ohm at 27 c and 0.0124 ohm at 125 c, inside the trunk's 0.015 ohm
rtrunkref VREF vref_star sky130_fd_pr__res_generic_m4 w=60 l=12
rtrunkrefn VREFN vrefn_star sky130_fd_pr__res_generic_m4 w=60 l=12

* ladder and leg drivers
xladder LOUT N8 N9 N10 vref_star vrefn_star VSS H0 L0 H1 L1 H2 L2 H3 L3 H4 L4 H5 L5 H6 L6 H7 L7 H8 L8 H9 L9 H10 L10 H11 L11 HT LT farspan_ladder
xdriver0 B0 H0 L0 VDD VSS farspan_driver
xdriver1 B1 H1 L1 VDD VSS farspan_driver
xdriver2 B2 H2 L2 VDD VSS farspan_driver
xdriver3 B3 H3 L3 VDD VSS farspan_driver
xdriver4 B4 H4 L4 VDD VSS farspan_driver
xdriver5 B5 H5 L5 VDD VSS farspan_driver
xdriver6 B6 H6 L6 VDD VSS farspan_driver
xdriver7 B7 H7 L7 VDD VSS farspan_driver
xdriver8 B8 H8 L8 VDD VSS farspan_driver
xdriver9 B9 H9 L9 VDD VSS farspan_driver
xdriver10 B10 H10 L10 VDD VSS farspan_driver
xdriver11 B11 H11 L11 VDD VSS farspan_driver
xdrivert BT HT LT VDD VSS farspan_driver

* msb trims
xtrim8 N8 ITR8 T8_1 T8_2 T8_4 T8_8 T8_16 T8_H VDD VSS farspan_trim
xtrim9 N9 ITR9 T9_1 T9_2 T9_4 T9_8 T9_16 T9_H VDD VSS farspan_trim
xtrim10 N10 ITR10 T10_1 T10_2 T10_4 T10_8 T10_16 T10_H VDD VSS farspan_trim
xtrim11 LOUT ITR11 T11_1 T11_2 T11_4 T11_8 T11_16 T11_H VDD VSS farspan_trim

* output buffer and comparator
xbuffer LOUT INM VOUT IBUF VDD VSS farspan_buffer
xfeedback VOUT INM GAIN2 VDD VSS farspan_feedback
* each auto-zero loop closes here, between the stage output and its switch
xcomparator VOUT AZ FAST BLANK STROBE CALEN DEC ICMP CD1P CD1P CD1N CD1N CD2P CD2P CD2N CD2N CD3P CD3P
+ CD3N CD3N VDD VSS farspan_comparator

* clock receiver
xclkn1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkp1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn2 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkp2 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwire_lout LOUT VSS 50f
cwire_vout VOUT VSS 100f
cwire_n8 N8 VSS 20f
cwire_n9 N9 VSS 20f
cwire_n10 N10 VSS 20f

.ends farspan_core
