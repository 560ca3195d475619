.subckt farspan_comparator VIN AZ FAST BLANK STROBE CALEN DEC ICMP
+ D1P Z1P D1N Z1N D2P Z2P D2N Z2N D3P Z3P D3N Z3N VDD VSS

* Control buffers. Their outputs keep names apart from the ports, because SPICE ignores case and a
* net named az would be the AZ pin itself, which closes each buffer into a latch.
xcalb calb CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalbp calb CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcali cal calb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalip cal calb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazb azb AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazbp azb AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xazi az_drive azb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazip az_drive azb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsb fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsbp fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfsi fast_drive fastb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsip fast_drive fastb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstbb stbb STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstbbp stbb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstbi stb stbb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch tail and four resets
xstbip stb stbb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input gate, closed while calibrating unless blanked
xblb blankb BLANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblbp blankb BLANK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsna selb cal sna VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb sna blankb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspa selb cal VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb selb blankb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel sel selb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselp sel selb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias from ICMP, off without CALEN
xpd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 ua diode, vsg kept low for the ss_cold headroom of ICMP and the first tail
xsb pb cal ICMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet because pb sits below mid-supply
xpu pb cal VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:5, 2 ua into the nfet diode
xnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the later tails
xnoff nb calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input low-pass, tau 2.6 us on cf while judging and 3.9 us with cin while auto-zeroing
xsfn VIN sel vs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ transmission gate well below rf over 0.06 to 1 v
xsfp VIN selb vs VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrf vs vf VSS sky130_fd_pr__res_high_po w=1.41 l=56 $ 13 k, narrows the band of vout noise that each sample takes
xcf vf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=157 mult=157 $ 200 pf, sets the filter kt/c
xcin vf g1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=79 mult=79 $ 100 pf offset store, in series with cf it sets the auto-zero kt/c

* fast settling around rf
xbfn vs fast_drive vf VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbfp vs fastb vf VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dummy side, a copy of the input network from vss, so that common-mode currents into the input
* capacitors drop the same voltage on both sides
xsfd VSS sel vsd VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrfd vsd vfd VSS sky130_fd_pr__res_high_po w=1.41 l=56
xbfdn vsd fast_drive vfd VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbfdp vsd fastb vfd VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcfd vfd VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=157 mult=157
xcd vfd g1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=79 mult=79
cwvf vf VSS 20f $ wire estimate
cwg1p g1p VSS 10f $ wire estimate
cwg1n g1n VSS 10f $ wire estimate
cwvfd vfd VSS 20f $ wire estimate
cwvs vs VSS 10f $ wire estimate
cwvsd vsd VSS 10f $ wire estimate

* first stage, low-threshold pfet pair with its well on the common source, for headroom at ss_cold
xt1 s1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 m=10 mult=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 ua
xm1p D1P g1p s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=10 mult=10 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 1000 um2 against flicker noise
xm1n D1N g1n s1 s1 sky130_fd_pr__pfet_01v8_lvt w=50 l=2 m=10 mult=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Diode loads with cross-coupled devices of 12/13 their size: the difference gain is near 30,
* while the common mode sees both, so the input capacitors settle in common mode within about
* 0.5 us at ss_cold.
xld1p D1P D1P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1n D1N D1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlx1p D1P D1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlx1n D1N D1P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1pn g1p az_drive Z1P VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low resistance into the input capacitor keeps the loop's second pole out
xa1pp g1p azb Z1P VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa1nn g1n az_drive Z1N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa1np g1n azb Z1N VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2p D1N g2p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4 $ 5 pf, its kt/c divided by the first gain
xc2n D1P g2n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4
xc1x D1P D1N sky130_fd_pr__cap_mim_m3_1 w=26 l=26 m=2 mult=2 $ sets the first pole, which bounds the noise band
cwd1p D1P VSS 10f $ wire estimate
cwd1n D1N VSS 10f $ wire estimate

* second stage
xt2 s2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 ua
xm2p D2P g2p s2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2n D2N g2n s2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr2p VDD D2P VSS sky130_fd_pr__res_high_po w=0.69 l=637 $ 300 k at 2 ua
xr2n VDD D2N VSS sky130_fd_pr__res_high_po w=0.69 l=637
* long channels against leakage while the level is held for 50 us
xa2pn g2p az_drive Z2P VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2pp g2p azb Z2P VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2nn g2n az_drive Z2N VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2np g2n azb Z2N VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc3p D2N g3p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf
xc3n D2P g3n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2x D2P D2N sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ pole near 500 khz
cwd2p D2P VSS 5f $ wire estimate
cwd2n D2N VSS 5f $ wire estimate
cwg2p g2p VSS 5f $ wire estimate
cwg2n g2n VSS 5f $ wire estimate

* third stage
xt3 s3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 ua
xm3p D3P g3p s3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3n D3N g3n s3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr3p VDD D3P VSS sky130_fd_pr__res_high_po w=0.69 l=637 $ 300 k at 2 ua
xr3n VDD D3N VSS sky130_fd_pr__res_high_po w=0.69 l=637
xa3pn g3p az_drive Z3P VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3pp g3p azb Z3P VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3nn g3n az_drive Z3N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3np g3n azb Z3N VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwd3p D3P VSS 5f $ wire estimate
cwd3n D3N VSS 5f $ wire estimate
cwg3p g3p VSS 5f $ wire estimate
cwg3n g3n VSS 5f $ wire estimate

* strongarm latch, rises on d3n when the filtered input rose
xlt tail stb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1 x1 D3N tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset kept near 5 mv for the gain ahead
xl2 x2 D3P tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 outa outb x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 outb outa x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 outa stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr6 outb stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr7 x1 stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr8 x2 stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Output and internal loads of the latch, wires and the next gates. With only a few fF here the
* regeneration outruns ngspice's time step; the benches also integrate with gear for the same reason.
cwouta outa VSS 15f
cwoutb outb VSS 15f
cwx1 x1 VSS 10f
cwx2 x2 VSS 10f

* latch output inverters, equal loads on outa and outb
xia sa outa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiap sa outa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib sb outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibp sb outb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor sr latch, set by sa
xs1n q sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p ps1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs2p q qb ps3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs5p ps3 calb ps1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cleared while calen is low, so dec starts at 0
xs5n q calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n qb sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p ps2 sa VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p qb q ps2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output driver, with a matching load on q
xon DEC qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop DEC qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn qd q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp qd q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends farspan_comparator
