* farspan_buffer loop gain, dc transfer and input headroom, both spans

vsup vdd 0 {vdd}
vref_src vref_s 0 0.5
rref vref_s vref 0.1

* 1.0 V span
ibias1 vdd ibias1 10u
rbias1 vdd ibias1 10meg
cbias1 vdd ibias1 1p
xbias1 ibias1 vref ibuf1 icmp1 itr8_1 itr9_1 itr10_1 itr11_1 vdd 0 farspan_bias
vin1 in1 0 dc 0.25 ac 1
* ladder thevenin resistance, one 5 kohm unit
xrs1a in1 inp1 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xrs1b in1 inp1 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
vgain1 gain1 0 {vdd}
vmbuf1 vdd vdd_buf1 0
xbuf1 inp1 out1 gain1 ibuf1 vdd_buf1 0 farspan_buffer
* output load and the comparator's input network
rload1 out1 0 20k
cload1 out1 0 10p
xrcmp1 out1 cmp1 0 sky130_fd_pr__res_high_po w=1 l=245
xccmp1 cmp1 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=71

* 0.5 V span
ibias2 vdd ibias2 10u
rbias2 vdd ibias2 10meg
cbias2 vdd ibias2 1p
xbias2 ibias2 vref ibuf2 icmp2 itr8_2 itr9_2 itr10_2 itr11_2 vdd 0 farspan_bias
vin2 in2 0 dc 0.25 ac 1
xrs2a in2 inp2 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xrs2b in2 inp2 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
vgain2 gain2 0 0
xbuf2 inp2 out2 gain2 ibuf2 vdd 0 farspan_buffer
rload2 out2 0 20k
cload2 out2 0 10p
xrcmp2 out2 cmp2 0 sky130_fd_pr__res_high_po w=1 l=245
xccmp2 cmp2 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=71

.control
set num_threads=1
op
let buf_idd_ua = i(vmbuf1) * 1e6
echo "buf_idd_ua = $&buf_idd_ua"

* loop gain from the two amplifier inputs
* The cell has no break point in its feedback path, so the loop gain is taken as v(inm) over the
* difference of the two inputs. Against a broken-loop (Tian) check this reads 1.5 deg high at
* gain 2 and about 5 deg high at gain 1.
ac dec 40 100 1g
let loop1 = v(xbuf1.inm) / (v(inp1) - v(xbuf1.inm))
let loop1_db = db(loop1)
let loop1_deg = 180 / pi * cph(loop1)
let loop2 = v(xbuf2.inm) / (v(inp2) - v(xbuf2.inm))
let loop2_db = db(loop2)
let loop2_deg = 180 / pi * cph(loop2)
meas ac ugf1 when loop1_db=0 fall=1
meas ac phase1 find loop1_deg when loop1_db=0 fall=1
meas ac ugf2 when loop2_db=0 fall=1
meas ac phase2 find loop2_deg when loop2_db=0 fall=1
let pm_1v0_deg = 180 + phase1
let pm_0v5_deg = 180 + phase2
let ugf_1v0_mhz = ugf1 / 1e6
let ugf_0v5_mhz = ugf2 / 1e6
echo "pm_1v0_deg = $&pm_1v0_deg"
echo "pm_0v5_deg = $&pm_0v5_deg"
echo "ugf_1v0_mhz = $&ugf_1v0_mhz"
echo "ugf_0v5_mhz = $&ugf_0v5_mhz"

* chord of the gain-2 transfer, codes 256 to 4095 in steps of 80 codes
* Every dc point needs gmin stepping here (about 0.25 s each), hence the coarse step.
dc vin1 31.25e-3 499.9e-3 9.7632e-3
let last = length(v(out1)) - 1
let slope = (v(out1)[last] - v(out1)[0]) / (v(in1)[last] - v(in1)[0])
let chord = v(out1)[0] + slope * (v(in1) - v(in1)[0])
let chord_dev_lsb = vecmax(abs(v(out1) - chord)) / 244.14e-6
echo "chord_dev_lsb = $&chord_dev_lsb"

* tail headroom with 0.51 V on both inputs
alter vin1 dc = 0.51
op
let tail_vsd_mv = (v(vdd) - v(xbuf1.tail)) * 1e3
let fs_idd_ua = i(vmbuf1) * 1e6
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "buf_idd_fs_ua = $&fs_idd_ua"
.endc

.end
