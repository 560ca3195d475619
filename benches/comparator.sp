FarSpanRefDac comparator with the buffer and its low-pass in front

.param ltop=42 lbot=42 step=0

* gear, because the trapezoidal rule can step the latch across its regeneration
.options method=gear

* reference, bias current and supply, trim outputs returned to vdd
vdd vdd 0 {vdd}
vref vrefs 0 0.5
rref vrefs vref 0.1
ibias 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p
xbias ibias vref ibuf icmp vdd vdd vdd vdd rt rt vdd 0 farspan_bias

* ladder stand-in, 5 k thevenin from vref, with the judge step under its lower leg
xtop vref inp 0 sky130_fd_pr__res_high_po w=1.41 l={ltop}
xbot inp bot 0 sky130_fd_pr__res_high_po w=1.41 l={lbot}
vstep bot 0 dc 0 ac 0 pulse(0 {step} 4u 10n 10n 1 2)

* buffer at gain 2 with its load
vgain gain2 0 {vdd}
xbuf inp inm vout ibuf vdd 0 farspan_buffer
xfb vout inm gain2 vdd 0 farspan_feedback
cload vout 0 10p
rload vout 0 20k

* logic inputs
vaz azs 0 dc {vdd} pulse({vdd} 0 4u 10n 10n 3.99u 1)
raz azs az 200
vstrobe strobes 0 dc 0 pulse(0 {vdd} 7u 10n 10n 0.99u 1)
rstrobe strobes strobe 200
vcalen calens 0 {vdd}
rcalen calens calen 200

xcmp vout az strobe calen dec icmp vdd 0 farspan_comparator
cdec dec 0 5f
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.csparam supply={vdd}

* loop-gain injection at the auto-zero probes
ii1p 0 xcmp.z1p dc 0 ac 0
ii1n 0 xcmp.z1n dc 0 ac 0
ii2p 0 xcmp.z2p dc 0 ac 0
ii2n 0 xcmp.z2n dc 0 ac 0
ii3p 0 xcmp.z3p dc 0 ac 0
ii3n 0 xcmp.z3n dc 0 ac 0

* noiseless probe of the charge held on the input capacitors
bstore store 0 v = v(xcmp.vf) - v(xcmp.vfd) - v(xcmp.g1p) + v(xcmp.g1n)

.control
set num_threads=1
option sparse
let lsb = 244.14u
let tsample = 4u

* auto-zero loops, each closed, double injection
setplot const
let pmworst = 180
foreach stage 1 2 3
  alter @v.xcmp.vz{$stage}p[acmag] = 0.5
  alter @v.xcmp.vz{$stage}n[acmag] = -0.5
  ac dec 40 1k 10g
  let tv = -(v(xcmp.d{$stage}p) - v(xcmp.d{$stage}n))/(v(xcmp.z{$stage}p) - v(xcmp.z{$stage}n))
  set vplot = $curplot
  alter @v.xcmp.vz{$stage}p[acmag] = 0
  alter @v.xcmp.vz{$stage}n[acmag] = 0
  alter ii{$stage}p acmag = 0.5
  alter ii{$stage}n acmag = -0.5
  ac dec 40 1k 10g
  alter ii{$stage}p acmag = 0
  alter ii{$stage}n acmag = 0
  let idrive = i(v.xcmp.vz{$stage}p) - i(v.xcmp.vz{$stage}n)
  let ti = -idrive/(idrive + 1)
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fcross when loopdb=0 fall=1
  meas ac phcross find loopph at=fcross
  let pm = 180 + phcross
  echo "az_pm_stage$stage = $&pm"
  set pmtext = "$&pm"
  setplot const
  if $pmtext < pmworst
    let pmworst = $pmtext
  end
end
echo "az_pm_deg = $&pmworst"

* noise in the auto-zero state, at the stored input difference
alter vstep acmag = 1
noise v(store) vstep dec 20 10 1g
setplot previous
let saz = onoise_spectrum^2
set azplot = $curplot
ac dec 20 10 1g
let hstore = v(store)
let hvoutaz = v(vout)
set acazplot = $curplot

* noise in the judge state, at the latch inputs and at vout
alter vaz dc = 0
noise v(xcmp.d3n, xcmp.d3p) vstep dec 20 10 1g 1
let filterres = onoise_total_r.xcmp.xrf.rbody
set filterplot = $curplot
setplot previous
let sj = onoise_spectrum^2
set jplot = $curplot
noise v(vout) vstep dec 20 10 1g
setplot previous
let svout = onoise_spectrum^2
set voutplot = $curplot
ac dec 20 10 1g
let hlatch = v(xcmp.d3n, xcmp.d3p)/v(vout)
let gain0 = mag(hlatch[2])
let hprobe = {$acazplot}.hstore/{$acazplot}.hvoutaz

* input-referred spectra, with the auto-zero and judge samples combined through
* their correlation over tsample, so that flicker noise cancels below 1/(4 tsample)
let f = frequency
let inj = {$jplot}.sj/gain0^2
let inaz = {$azplot}.saz
let pathj = {$voutplot}.svout*mag(hlatch)^2/gain0^2
let pathaz = {$voutplot}.svout*mag(hprobe)^2
let ownj = inj - pathj
let ownaz = inaz - pathaz
let ownj = ownj*(ownj gt 0)
let ownaz = ownaz*(ownaz gt 0)
let corr = cos(2*pi*f*tsample)*(f lt 1/(4*tsample))
let sdec = inj + inaz - 2*sqrt(inj*inaz)*corr
let sown = ownj + ownaz - 2*sqrt(ownj*ownaz)*corr
let npts = length(f)
let total = 0
let own = 0
let single = 0
let k = 1
while k < npts
  let df = f[k] - f[k-1]
  let total = total + 0.5*(sdec[k] + sdec[k-1])*df
  let own = own + 0.5*(sown[k] + sown[k-1])*df
  let single = single + 0.5*(pathj[k] + pathj[k-1])*df
  let k = k + 1
end
let decisionnoise = sqrt(total)/1u
let ownnoise = sqrt(own)/1u
let voutsample = sqrt(single)/1u
let filterres = {$filterplot}.filterres/gain0/1u
echo "filter_res_uv = $&filterres"
echo "vout_sample_uv = $&voutsample"
echo "noise_uvrms = $&ownnoise"
echo "decision_noise_uv = $&decisionnoise"
echo "note: the noise figures are .noise estimates, the transient runs are noiseless"
alter vaz dc = $&supply

* static error, bisection on the judge step at two calibration levels
* the sign of the latch input just before the strobe is the decision here
* because the latch gain ahead makes its own offset negligible
save vdd vout dec strobe xcmp.d3n xcmp.d3p
setplot const
let worst = 0
foreach level 1 2
  if $level = 1
    alterparam ltop = 346
    alterparam lbot = 22
  else
    alterparam ltop = 42
    alterparam lbot = 42
  end
  setplot const
  let low = -lsb
  let high = lsb
  let dlow = -2*lsb
  let dhigh = 2*lsb
  let pass = 0
  while pass < 8
    let middle = (low + high)/2
    alterparam step = $&middle
    reset
    tran 10n 7u
    let judged = v(xcmp.d3n) - v(xcmp.d3p)
    meas tran decided find judged at=6.99u
    meas tran before find v(vout) at=3.99u
    meas tran after find v(vout) at=6.99u
    let moved = after - before
    set decidedtext = "$&decided"
    set movedtext = "$&moved"
    setplot const
    if $decidedtext > 0
      let high = middle
      let dhigh = $movedtext
    else
      let low = middle
      let dlow = $movedtext
    end
    let pass = pass + 1
  end
  let offset = (dlow + dhigh)/2/lsb
  echo "offset_level$level = $&offset"
  if abs(offset) > abs(worst)
    let worst = offset
  end
end
echo "offset_lsb = $&worst"

* decision time at a quarter lsb of overdrive, from dec low and the start of the strobe edge
* the latch regenerates within a nanosecond, so the time step is capped
alterparam ltop = 42
alterparam lbot = 42
alterparam step = 61e-6
reset
tran 1n 8.3u 0 0.5n
let start = supply/10
let half = supply/2
meas tran decision trig v(strobe) val=$&start rise=1 targ v(dec) val=$&half rise=1
let decision_ns = decision/1n
echo "decision_ns = $&decision_ns"
.endc
.end
