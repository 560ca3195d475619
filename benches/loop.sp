* farspan_buffer loop gain, dc transfer and input headroom, with the comparator on vout

vsup vdd 0 {vdd}
vref_src vref_s 0 0.5
rref vref_s vref 0.1
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
xbias ibias vref ibuf icmp vdd vdd vdd vdd rt rt vdd 0 farspan_bias

* ladder thevenin resistance, 5 kohm
vin in 0 dc 0.25
xrsa in inp 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xrsb in inp 0 sky130_fd_pr__res_high_po w=5.73 l=175.205

* buffer, its feedback cell and the loop break between them
* Tian's double injection: a 0 V source from the tap to the amplifier's input and a current
* into the input, each driven alone in its own ac run.
vgain_src gain_s 0 {vdd}
rgain gain_s gain2 200
xbuf inp inm out ibuf vdd_buf 0 farspan_buffer
xfb out tap gain2 vdd 0 farspan_feedback
vprobe tap inm dc 0 ac 0
iprobe 0 inm dc 0 ac 0
vmbuf vdd vdd_buf 0

* output load
rload out 0 20k
cload out 0 10p

* comparator on vout, logic inputs through 200 ohm
vcalen_src calen_s 0 0
rcalen calen_s calen 200
vaz_src az_s 0 0
raz az_s az 200
vfast_src fast_s 0 0
rfast fast_s fast 200
vblank_src blank_s 0 0
rblank blank_s blank 200
vstrobe_src strobe_s 0 0
rstrobe strobe_s strobe 200
xcmp out az fast blank strobe calen dec icmp d1p d1p d1n d1n d2p d2p d2n d2n d3p d3p d3n d3n vdd 0
+ farspan_comparator
cdec dec 0 5f

.control
set num_threads=1
op
let buf_idd_ua = i(vmbuf) * 1e6
echo "buf_idd_ua = $&buf_idd_ua"

* phase margin in five states: gain 2 and gain 1 with calen low, then gain 2 with calen high,
* auto-zero closed and open, and the fast settling phase with the filter bypassed
setplot const
let high = op1.v(vdd)
let gainset = vector(5) * 0
let calset = vector(5) * 0
let azset = vector(5) * 0
let fastset = vector(5) * 0
let gainset[0] = high
let gainset[2] = high
let gainset[3] = high
let gainset[4] = high
let calset[2] = high
let calset[3] = high
let calset[4] = high
let azset[2] = high
let azset[4] = high
let fastset[4] = high
let pmset = vector(5)
let ugfset = vector(5)
let k = 0
while k < 5
  let level = gainset[k]
  alter vgain_src dc = $&level
  let level = calset[k]
  alter vcalen_src dc = $&level
  let level = azset[k]
  alter vaz_src dc = $&level
  let level = fastset[k]
  alter vfast_src dc = $&level

  alter vprobe acmag = 1
  ac dec 40 100 1g
  let tv = -v(tap) / v(inm)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1g
  set iplot = $curplot
  alter iprobe acmag = 0
  let ti = -i(vprobe) / (i(vprobe) + 1)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  meas ac fcross when loopdb=0 fall=1
  meas ac phcross find loopph at=fcross
  let pm = 180 + phcross
  let ugf = fcross / 1e6
  setplot const
  let pmset[k] = {$iplot}.pm
  let ugfset[k] = {$iplot}.ugf
  let k = k + 1
end
let pm_1v0_deg = pmset[0]
let pm_0v5_deg = pmset[1]
let pm_cal_deg = min(pmset[2], min(pmset[3], pmset[4]))
let pm_cal_az_deg = pmset[2]
let pm_cal_judge_deg = pmset[3]
let pm_cal_fast_deg = pmset[4]
let ugf_1v0_mhz = ugfset[0]
let ugf_0v5_mhz = ugfset[1]
let ugf_cal_mhz = ugfset[2]
echo "pm_1v0_deg = $&pm_1v0_deg"
echo "pm_0v5_deg = $&pm_0v5_deg"
echo "pm_cal_deg = $&pm_cal_deg"
echo "pm_cal_az_deg = $&pm_cal_az_deg"
echo "pm_cal_judge_deg = $&pm_cal_judge_deg"
echo "pm_cal_fast_deg = $&pm_cal_fast_deg"
echo "ugf_1v0_mhz = $&ugf_1v0_mhz"
echo "ugf_0v5_mhz = $&ugf_0v5_mhz"
echo "ugf_cal_mhz = $&ugf_cal_mhz"

* chord of the gain-2 transfer, codes 256 to 4095 in steps of 80 codes, calen low
* Every dc point needs gmin stepping here (about 0.25 s each), hence the coarse step.
alter vgain_src dc = $&high
alter vcalen_src dc = 0
alter vaz_src dc = 0
alter vfast_src dc = 0
dc vin 31.25e-3 499.9e-3 9.7632e-3
let last = length(v(out)) - 1
let slope = (v(out)[last] - v(out)[0]) / (v(in)[last] - v(in)[0])
let chord = v(out)[0] + slope * (v(in) - v(in)[0])
let chord_dev_lsb = vecmax(abs(v(out) - chord)) / 244.14e-6
echo "chord_dev_lsb = $&chord_dev_lsb"

* tail headroom with 0.51 V on both inputs
alter vin dc = 0.51
op
let tail_vsd_mv = (v(vdd) - v(xbuf.tail)) * 1e3
let fs_idd_ua = i(vmbuf) * 1e6
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "buf_idd_fs_ua = $&fs_idd_ua"
.endc

.end
