FarSpanRefDac comparator with the buffer and its low-pass in front
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ltop=42 lbot=42 step=0 jump=0 tstart=0.3u tfast=4u taz=12u first=9u period=10u decisions=5
+ blanking=1u bypass=1u
.param p1=0 p2=0 p3=0 p4=0 p5=0 kb={(ltop+lbot)/(2*ltop)}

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

* Ladder stand-in, 5 k thevenin from vref. The source under its lower leg sets the previous bit's
* judge level (jump below the auto-zero level) until the fast phase starts, then the judge levels of
* the five decisions (p1 to p5, at vout) shifted by step.
xtop vref inp 0 sky130_fd_pr__res_high_po w=1.41 l={ltop}
xbot inp bot 0 sky130_fd_pr__res_high_po w=1.41 l={lbot}
vstep bot 0 dc 0 ac 0 pwl(0 {-jump*kb} 10n 0 {taz} 0 {taz+10n} {(step+p1)*kb}
+ {taz+period} {(step+p1)*kb} {taz+period+10n} {(step+p2)*kb}
+ {taz+2*period} {(step+p2)*kb} {taz+2*period+10n} {(step+p3)*kb}
+ {taz+3*period} {(step+p3)*kb} {taz+3*period+10n} {(step+p4)*kb}
+ {taz+4*period} {(step+p4)*kb} {taz+4*period+10n} {(step+p5)*kb})

* buffer at gain 2 with its load
vgain gain2 0 {vdd}
xbuf inp inm vout ibuf vdd 0 farspan_buffer
xfb vout inm gain2 vdd 0 farspan_feedback
cload vout 0 10p
rload vout 0 20k

* Logic inputs: AZ and FAST dip low and rise again at tstart, fast settling, then auto-zero
* released at taz with the input blanked for 1 us. FAST bypasses the filter resistor in the first
* microsecond of each later decision, and each decision ends with a strobe. Each pin is driven by
* a stock cell of ordinary drive, as the routed sequencer drives it.
vfast fasts 0 dc 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0 {tstart} 0 {tstart+10n} {vdd} {tfast} {vdd} {tfast+10n} 0
+ {taz+period} 0 {taz+period+10n} {vdd} {taz+period+bypass} {vdd} {taz+period+bypass+10n} 0
+ {taz+2*period} 0 {taz+2*period+10n} {vdd} {taz+2*period+bypass} {vdd} {taz+2*period+bypass+10n} 0
+ {taz+3*period} 0 {taz+3*period+10n} {vdd} {taz+3*period+bypass} {vdd} {taz+3*period+bypass+10n} 0
+ {taz+4*period} 0 {taz+4*period+10n} {vdd} {taz+4*period+bypass} {vdd} {taz+4*period+bypass+10n} 0)
vaz azs 0 dc {vdd} pwl(0 {vdd} 0.1u {vdd} 0.11u 0 {tstart} 0 {tstart+10n} {vdd} {taz} {vdd} {taz+10n} 0)
vblank blanks 0 dc 0 pulse(0 {vdd} {taz} 10n 10n {blanking-10n} 1)
vstrobe strobes 0 dc 0 pulse(0 {vdd} {taz+first} 10n 10n 0.99u {period})
vcalen calens 0 {vdd}
xdrive_fast fasts 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xdrive_az azs 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xdrive_blank blanks 0 0 vdd vdd blank sky130_fd_sc_hd__buf_2
xdrive_strobe strobes 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xdrive_calen calens 0 0 vdd vdd calen sky130_fd_sc_hd__buf_2

xcmp vout az fast blank strobe calen dec icmp d1p z1p d1n z1n d2p z2p d2n z2n d3p z3p d3n z3n vdd 0
+ farspan_comparator
cdec dec 0 5f
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.csparam supply={vdd}
.csparam taz={taz} first={first} period={period} decisions={decisions} tfast={tfast} bypass={bypass}

* auto-zero loops broken at the comparator's pins, voltage and current injection
vz1p d1p z1p dc 0 ac 0
vz1n d1n z1n dc 0 ac 0
vz2p d2p z2p dc 0 ac 0
vz2n d2n z2n dc 0 ac 0
vz3p d3p z3p dc 0 ac 0
vz3n d3n z3n dc 0 ac 0
ii1p 0 z1p dc 0 ac 0
ii1n 0 z1n dc 0 ac 0
ii2p 0 z2p dc 0 ac 0
ii2n 0 z2n dc 0 ac 0
ii3p 0 z3p dc 0 ac 0
ii3n 0 z3n dc 0 ac 0

* The judge state's operating point must hold the floating auto-zero nodes at the voltages that
* the auto-zero phase left, not where leakage would take them. For .noise and .ac each held node
* is tied through 1 TH to a source set from a transient; the inductor is open over the noise band
* (resonance below 1 Hz). Outside the noise analyses the tie is 1 Tohm and 1 nH, because a 1 TH
* inductor in a transient keeps its current and upsets the time step.
vh1p h1p 0 0
vh1n h1n 0 0
vh2p h2p 0 0
vh2n h2n 0 0
vh3p h3p 0 0
vh3n h3n 0 0
rh1p h1p k1p 1e12
rh1n h1n k1n 1e12
rh2p h2p k2p 1e12
rh2n h2n k2n 1e12
rh3p h3p k3p 1e12
rh3n h3n k3n 1e12
lh1p k1p xcmp.g1p 1n
lh1n k1n xcmp.g1n 1n
lh2p k2p xcmp.g2p 1n
lh2n k2n xcmp.g2n 1n
lh3p k3p xcmp.g3p 1n
lh3n k3n xcmp.g3n 1n

* noiseless probe of the charge held on the input capacitors
bstore store 0 v = v(xcmp.vf) - v(xcmp.vfd) - v(xcmp.g1p) + v(xcmp.g1n)

.control
set num_threads=1
option sparse
let lsb = 244.14u
let kelvin = 273.15
set delays = ( 9e-6 19e-6 29e-6 39e-6 49e-6 )

* auto-zero loops, each closed, double injection
setplot const
let pmworst = 180
foreach stage 1 2 3
  alter vz{$stage}p acmag = 0.5
  alter vz{$stage}n acmag = -0.5
  ac dec 40 1k 10g
  let tv = -(v(d{$stage}p) - v(d{$stage}n))/(v(z{$stage}p) - v(z{$stage}n))
  set vplot = $curplot
  alter vz{$stage}p acmag = 0
  alter vz{$stage}n acmag = 0
  alter ii{$stage}p acmag = 0.5
  alter ii{$stage}n acmag = -0.5
  ac dec 40 1k 10g
  alter ii{$stage}p acmag = 0
  alter ii{$stage}n acmag = 0
  let idrive = i(vz{$stage}p) - i(vz{$stage}n)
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

* held node voltages, from the auto-zero state and from the judge state before the first strobe
let tjudge = taz + first - 10n
let tazend = taz - 10n
let theld = tjudge + 100n
tran 10n $&theld
set heldplot = $curplot

* AZ and FAST pins a microsecond before and after their release, after the rise at tstart
let fasthigh = tfast - 1u
let fastlow = tfast + 1u
let azhigh = taz - 1u
let azlow = taz + 1u
meas tran fast_on find v(fast) at=$&fasthigh
meas tran fast_off find v(fast) at=$&fastlow
meas tran az_on find v(az) at=$&azhigh
meas tran az_off find v(az) at=$&azlow
compose pinshigh values $&fast_on $&az_on
compose pinslow values $&fast_off $&az_off
let controlhigh = vecmin(pinshigh) / supply
let controllow = vecmax(pinslow) / supply
echo "control_high_frac = $&controlhigh"
echo "control_low_frac = $&controllow"

* edges of the switch gates at the release of FAST and AZ, 10 to 90 %
let edgelow = 0.1*supply
let edgehigh = 0.9*supply
meas tran fast_fall trig v(xcmp.fast_drive) val=$&edgehigh fall=1 targ v(xcmp.fast_drive) val=$&edgelow fall=1
meas tran fastb_rise trig v(xcmp.fastb) val=$&edgelow rise=1 targ v(xcmp.fastb) val=$&edgehigh rise=1
meas tran az_fall trig v(xcmp.az_drive) val=$&edgehigh fall=1 targ v(xcmp.az_drive) val=$&edgelow fall=1
meas tran azb_rise trig v(xcmp.azb) val=$&edgelow rise=1 targ v(xcmp.azb) val=$&edgehigh rise=1
compose edges values $&fast_fall $&fastb_rise $&az_fall $&azb_rise
let edgeworst = vecmax(edges)/1n
echo "switch_edge_ns = $&edgeworst"
foreach node 1p 1n 2p 2n 3p 3n
  meas tran az{$node} find v(xcmp.g{$node}) at=$&tazend
  meas tran judge{$node} find v(xcmp.g{$node}) at=$&tjudge
end

* noise in the auto-zero state, at the stored input difference
setplot const
foreach node 1p 1n 2p 2n 3p 3n
  let held = {$heldplot}.az{$node}
  alter vh{$node} dc = $&held
  alter rh{$node} = 1
  alter lh{$node} = 1e12
end
alter vstep acmag = 1
noise v(store) vstep dec 20 10 1g 1
set aznoiseint = $curplot
setplot previous
set aznoise = $curplot
let sswitch = 0*frequency
foreach device xa1pn xa1nn xa2pn xa2nn xa3pn xa3nn
  let sswitch = sswitch + onoise.m.xcmp.{$device}.msky130_fd_pr__nfet_01v8^2
end
foreach device xa1pp xa1np xa2pp xa2np xa3pp xa3np
  let sswitch = sswitch + onoise.m.xcmp.{$device}.msky130_fd_pr__pfet_01v8^2
end
ac dec 20 10 1g
let hstore = v(store)/v(vout)
let hstoremag = mag(hstore)
meas ac fstore when hstoremag=0.7071 fall=1
set azac = $curplot

* noise left over from the fast phase, which the slow phase lets decay with the auto-zero tau
alter vfast dc = $&supply
noise v(store) vstep dec 20 10 1g
set fastint = $curplot
setplot previous
alter vfast dc = 0

* noise in the judge state, at the latch inputs and at vout
alter vaz dc = 0
setplot const
foreach node 1p 1n 2p 2n 3p 3n
  let held = {$heldplot}.judge{$node}
  alter vh{$node} dc = $&held
end
noise v(d3n, d3p) vstep dec 20 10 1g 1
set jnoiseint = $curplot
setplot previous
set jnoise = $curplot
let sseries = onoise_r.xcmp.xrf.rbody^2 + onoise_r.xcmp.xrf.rhead^2 + onoise_r.xcmp.xrfd.rbody^2 + onoise_r.xcmp.xrfd.rhead^2
let sseries = sseries + onoise.m.xcmp.xsfn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xcmp.xsfp.msky130_fd_pr__pfet_01v8^2 + onoise.m.xcmp.xsfd.msky130_fd_pr__nfet_01v8^2
noise v(vout) vstep dec 20 10 1g
setplot previous
set voutnoise = $curplot
ac dec 20 10 1g
let hlatch = v(d3n, d3p)/v(vout)
let hpre = v(d3n, d3p)/(v(xcmp.vf) - v(xcmp.vfd))
let hfilter = mag((v(xcmp.vf) - v(xcmp.vfd))/v(vout))
meas ac ffilter when hfilter=0.7071 fall=1
set jac = $curplot

* noise that the filter takes while it is bypassed at the start of a later decision, which then
* decays with the filter's own time constant until the strobe
alter vfast dc = $&supply
noise v(xcmp.vf, xcmp.vfd) vstep dec 20 10 1g
set bypassint = $curplot
setplot previous
alter vfast dc = 0
op
foreach node 1p 1n 2p 2n 3p 3n
  let opheld = v(xcmp.g{$node})
  let azheld = {$heldplot}.az{$node}
  echo "held g{$node}: $&opheld V at the operating point, $&azheld V at the end of auto-zero"
end
alter vaz dc = $&supply
setplot const
foreach node 1p 1n 2p 2n 3p 3n
  alter rh{$node} = 1e12
  alter lh{$node} = 1e-9
end

* The spectra are referred to the input. The series path (vout, the input switches and the
* filter resistors of both sides) reaches the judge sample through hj and the held sample through
* haz, so its two samples add with their complex transfer and the sample spacing. The auto-zero
* switches act in the auto-zero state only. The preamplifier and bias are correlated between the
* samples with the spacing alone.
setplot const
let f = real({$jac}.frequency)
let npts = length(f)
let gpre = mag({$jac}.hpre[40])
let hj = {$jac}.hlatch/gpre
let haz = {$azac}.hstore
let svout = {$voutnoise}.onoise_spectrum^2
let sj = {$jnoise}.onoise_spectrum^2/gpre^2
let saz = {$aznoise}.onoise_spectrum^2
let hlatchmag = mag({$jac}.hlatch[40])
let sfilter = 0*f + {$jnoise}.sseries[40]/hlatchmag^2
let sseries = svout + sfilter
let sswitch = {$aznoise}.sswitch
let spj = sj - sseries*mag(hj)^2
let spaz = saz - sseries*mag(haz)^2 - sswitch
let spj = spj*(spj gt 0)
let spaz = spaz*(spaz gt 0)

* trapezoids, with the cross terms averaged over each bin
let f1 = f[0, npts - 2]
let f2 = f[1, npts - 1]
let df = f2 - f1
let nbins = npts - 1
define band(s) mean(0.5*(s[0, npts - 2] + s[1, npts - 1])*df)*nbins
let cross = hj*conj(haz)
let crossmag = mag(cross)
let crossph = cph(cross)
let crossphm = 0.5*(crossph[0, npts - 2] + crossph[1, npts - 1])
let crossmagm = 0.5*(crossmag[0, npts - 2] + crossmag[1, npts - 1])
let preampmagm = 0.5*(sqrt(spj[0, npts - 2]*spaz[0, npts - 2]) + sqrt(spj[1, npts - 1]*spaz[1, npts - 1]))
let seriesm = 0.5*(sseries[0, npts - 2] + sseries[1, npts - 1])
let svoutm = 0.5*(svout[0, npts - 2] + svout[1, npts - 1])
let sfilterm = 0.5*(sfilter[0, npts - 2] + sfilter[1, npts - 1])

let voutjudge = sqrt(band(svout*mag(hj)^2))/1u
let voutaz = sqrt(band(svout*mag(haz)^2))/1u
let filterjudge = sqrt(band(sfilter*mag(hj)^2))/1u
let filteraz = sqrt(band(sfilter*mag(haz)^2))/1u
let switchaz = sqrt(band(sswitch))/1u
let preampjudge = sqrt(band(spj))/1u
let preampaz = sqrt(band(spaz))/1u
echo "vout_judge_uv = $&voutjudge"
echo "vout_az_uv = $&voutaz"
echo "filter_judge_uv = $&filterjudge"
echo "filter_az_uv = $&filteraz"
echo "az_switch_uv = $&switchaz"
echo "preamp_judge_uv = $&preampjudge"
echo "preamp_az_uv = $&preampaz"
let tauaz = 1/(2*pi*{$azac}.fstore)
let fastmemory = {$fastint}.onoise_total*exp(-(taz - tfast)/tauaz)/1u
let tauazus = tauaz/1u
echo "tau_az_us = $&tauazus"
echo "fast_memory_uv = $&fastmemory"
let taujudge = 1/(2*pi*{$jac}.ffilter)
let bypassmemory = {$bypassint}.onoise_total*exp(-(first - bypass)/taujudge)/1u
let taujudgeus = taujudge/1u
echo "tau_judge_us = $&taujudgeus"
echo "bypass_memory_uv = $&bypassmemory"

* vout density during calibration
let whiteband = (f ge 100k) and (f le 1meg)
let voutwhite = sqrt(mean(svout*whiteband)/mean(whiteband))/1n
let voutflicker = sqrt(svout[40])/1n
echo "vout_white_nv = $&voutwhite"
echo "vout_1k_nv = $&voutflicker"
let filterseries = sqrt(sfilter[40])/1n
echo "filter_series_nv = $&filterseries"

* each decision, from its sample spacing
let decisionworst = 0
let ownworst = 0
let decision = 1
foreach spacing $delays
  let w1 = 2*pi*f1*$spacing
  let w2 = 2*pi*f2*$spacing
  let wdiff = w2 - w1
  let seriescos = (sin(w2 + crossphm) - sin(w1 + crossphm))/wdiff
  let plaincos = (sin(w2) - sin(w1))/wdiff
  let seriescross = mean(2*crossmagm*seriescos*df)*nbins
  let voutcross = mean(2*crossmagm*seriescos*svoutm*df)*nbins
  let filtercross = mean(2*crossmagm*seriescos*sfilterm*df)*nbins
  let preampcross = mean(2*preampmagm*plaincos*df)*nbins
  let voutpair = sqrt(abs(band(svout*mag(hj)^2) + band(svout*mag(haz)^2) - voutcross))/1u
  let filterpair = sqrt(abs(band(sfilter*mag(hj)^2) + band(sfilter*mag(haz)^2) - filtercross))/1u
  let preamppair = sqrt(abs(band(spj) + band(spaz) - preampcross))/1u
  let own = sqrt(filterpair^2 + switchaz^2 + preamppair^2 + fastmemory^2 + (decision gt 1)*bypassmemory^2)
  let total = sqrt(voutpair^2 + own^2)
  echo "decision$&decision: spacing $spacing s, vout pair $&voutpair uV, filter pair $&filterpair uV, preamplifier pair $&preamppair uV, own $&own uV, total $&total uV"
  if total > decisionworst
    let decisionworst = total
    let ownworst = own
  end
  let decision = decision + 1
end
echo "noise_uvrms = $&ownworst"
echo "decision_noise_uv = $&decisionworst"
echo "note: the noise figures are .noise estimates, the transient runs are noiseless"

* The latch regenerates within a few ns, so the step is limited to 5 ns; with 10 ns ngspice
* sometimes lost the time step at a strobe at ss_cold.
* Static error at the four auto-zero levels of the calibration (vout 62.5, 125, 250 and 500 mV),
* each entered from the previous bit's judge level, with the input held at each decision; then the
* lag of decision 5 after trial steps of 4, 2, 1 and 0.5 LSB in one direction, and the memory of
* decision 2 after a first trial 4 LSB above (bit 8) or below (bit 11) the held level, which the
* search's 4 LSB step takes back across the threshold. The latch gain ahead makes its own offset
* negligible, so the zero of the latch input is the threshold; two steps bracket it and a secant
* step refines it.
save vout d3n d3p dec strobe xcmp.vf xcmp.vfd
setplot const
let worst = 0
let memoryworst = 0
let failed = 0
let levels = 7
let level = 0
while level < levels
  setplot const
  alterparam p1 = 0
  alterparam p2 = 0
  alterparam p3 = 0
  alterparam p4 = 0
  alterparam p5 = 0
  if level = 0
    alterparam ltop = 336
    alterparam lbot = 22.4
    alterparam jump = 0
  end
  if level = 1
    alterparam ltop = 168
    alterparam lbot = 24
    alterparam jump = 62.5m
  end
  if level = 2
    alterparam ltop = 84
    alterparam lbot = 28
    alterparam jump = 125m
  end
  if level = 3
    alterparam ltop = 42
    alterparam lbot = 42
    alterparam jump = 250m
  end
  if level = 4
    alterparam ltop = 42
    alterparam lbot = 42
    alterparam jump = 250m
    alterparam p1 = -1.8311m
    alterparam p2 = -0.8545m
    alterparam p3 = -0.3662m
    alterparam p4 = -0.1221m
  end
  if level = 5
    alterparam ltop = 336
    alterparam lbot = 22.4
    alterparam jump = 0
    alterparam p1 = 0.97656m
  end
  if level = 6
    alterparam ltop = 42
    alterparam lbot = 42
    alterparam jump = 250m
    alterparam p1 = -0.97656m
  end
  let trial = 0
  let s0 = 0
  let s1 = 0.1*lsb
  let moved0 = vector(decisions + 1)
  let moved1 = vector(decisions + 1)
  let judged0 = vector(decisions + 1)
  let judged1 = vector(decisions + 1)
  let probe = decisions - 1
  if level > 4
    let probe = 1
  end
  while trial < 3
    if trial = 0
      let stepnow = s0
    else
      let stepnow = s1
    end
    alterparam step = $&stepnow
    reset
    let tstop = taz + first + probe*period
    tran 10n $&tstop 0 5n
    set tranplot = $curplot
    let tend = time[length(time) - 1]
    if tend < tstop - 1n
      echo "transient stopped at $&tend s, repeated with a 2 ns step limit"
      tran 10n $&tstop 0 2n
      set tranplot = $curplot
      let tend = time[length(time) - 1]
      if tend < tstop - 1n
        setplot const
        let failed = 1
        setplot $tranplot
      end
    end
    let tsettled = taz - 10n
    let residual = v(xcmp.vf) - v(xcmp.vfd) - v(vout)
    meas tran settled find residual at=$&tsettled
    meas tran before find v(vout) at=$&tsettled
    setplot const
    let d = 0
    while d <= probe
      let tjudge = taz + first + d*period - 10n
      setplot $tranplot
      let judgedwave = v(d3n) - v(d3p)
      meas tran judgednow find judgedwave at=$&tjudge
      meas tran afternow find v(vout) at=$&tjudge
      let movednow = afternow - before
      setplot const
      if trial = 0
        let judged0[d] = {$tranplot}.judgednow
        let moved0[d] = {$tranplot}.movednow
      else
        let judged1[d] = {$tranplot}.judgednow
        let moved1[d] = {$tranplot}.movednow
      end
      let d = d + 1
    end
    if trial = 0
      let settledlsb = {$tranplot}.settled/lsb
      echo "settled_level$&level = $&settledlsb"
      let s1 = s0 - 0.1*lsb*(2*(judged0[probe] gt 0) - 1)
    end
    if trial = 1
      let slope = (judged1[probe] - judged0[probe])/(s1 - s0)
      let next = s1 - judged1[probe]/slope
      let s0 = s1
      let judged0 = judged1
      let moved0 = moved1
      let s1 = next
    end
    let trial = trial + 1
  end
  let d = 0
  if level >= 4
    let d = probe
  end
  while d <= probe
    let threshold = moved1[d] - judged1[d]*(moved1[d] - moved0[d])/(judged1[d] - judged0[d])
    let offset = threshold/lsb
    echo "offset_level{$&level}_decision$&d = $&offset"
    if level > 4
      if abs(offset) > abs(memoryworst)
        let memoryworst = offset
      end
    else
      if abs(offset) > abs(worst)
        let worst = offset
      end
    end
    let d = d + 1
  end
  let level = level + 1
end
* a transient that stops early leaves its measures at old values, so no figure is printed then
if failed = 0
  echo "offset_lsb = $&worst"
  echo "memory_lsb = $&memoryworst"
else
  echo "offset_lsb and memory_lsb not measured: a transient stopped early"
end

* decision time at a quarter lsb of overdrive, from dec low and the start of the strobe edge
* the latch regenerates within a nanosecond, so the time step is capped
alterparam ltop = 42
alterparam lbot = 42
alterparam jump = 0
alterparam p1 = 0
alterparam p2 = 0
alterparam p3 = 0
alterparam p4 = 0
alterparam step = 61e-6
reset
let tstop = taz + first + 1.3u
tran 1n $&tstop 0 0.5n
let start = supply/10
let half = supply/2
meas tran decision trig v(strobe) val=$&start rise=1 targ v(dec) val=$&half rise=1
let decision_ns = decision/1n
echo "decision_ns = $&decision_ns"
.endc
.end
