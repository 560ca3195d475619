* farspan_bias mirrors and trim reference loop

vsup vdd 0 {vdd}

* reference behind 0.1 ohm
vrefs vref_src 0 dc 0.5
rref vref_src vref 0.1

* bias current, pushed into IBIAS
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

xbias ibias vref ibuf icmp itr8 itr9 itr10 itr11 rt fb vdd 0 farspan_bias

* v-to-i loop broken between the replica and the amplifier's feedback input
* Tian's double injection: a 0 V source from the replica to the input and a current into the
* input, each driven alone in its own ac run.
vprobe rt fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* buffer and comparator diodes
vmbuf ibuf_d ibuf 0
xbufd ibuf_d ibuf_d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
vmcmp icmp_d icmp 0
xcmpd icmp_d icmp_d vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* trim reference diodes, self-cascoded as in the trim cells
vm8 i8 itr8 0
xt8a t8 i8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xt8b i8 i8 t8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
vm9 i9 itr9 0
xt9a t9 i9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xt9b i9 i9 t9 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
vm10 i10 itr10 0
xt10a t10 i10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xt10b i10 i10 t10 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
vm11 i11 itr11 0
xt11a t11 i11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xt11b i11 i11 t11 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32

* ladder unit at the reference voltage, for the trim step in LSB
vunit vref_unit 0 0.5
xunita vref_unit 0 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xunitb vref_unit 0 0 sky130_fd_pr__res_high_po w=5.73 l=175.205

.control
set num_threads=1
op
let ibuf_ua = i(vmbuf) * 1e6
let icmp_ua = i(vmcmp) * 1e6
let itr8_na = i(vm8) * 1e9
let itr9_na = i(vm9) * 1e9
let itr10_na = i(vm10) * 1e9
let itr11_na = i(vm11) * 1e9
let ivdd_ua = -i(vsup) * 1e6
echo "ibuf_ua = $&ibuf_ua"
echo "icmp_ua = $&icmp_ua"
echo "itr8_na = $&itr8_na"
echo "itr9_na = $&itr9_na"
echo "itr10_na = $&itr10_na"
echo "itr11_na = $&itr11_na"
echo "bias_idd_ua = $&ivdd_ua"
let step8_lsb = i(vm8) * 32 / (-i(vunit))
echo "step8_lsb = $&step8_lsb"

* loop gain, double injection
alter vprobe acmag = 1
ac dec 40 100 1g
let tv = -v(rt) / v(fb)
set vplot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = {$vplot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac vi_ugf_hz when loop_db=0 fall=1
meas ac vi_phase find loop_deg at=vi_ugf_hz
let vi_pm_deg = 180 + vi_phase
let vi_ugf_mhz = vi_ugf_hz / 1e6
echo "vi_pm_deg = $&vi_pm_deg"
echo "vi_ugf_mhz = $&vi_ugf_mhz"
.endc

.end
