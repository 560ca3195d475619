FarSpanRefDac buffer transfer, comparator static error and decision noise for the model

* A short deck of the comparator bench: the same circuit and noise sums, with the auto-zero state
* from an operating point and the judge state from one short transient of the auto-zero release.
* The decision transients are left out. The model bench runs the deck once for its operating
* point and again with that point as .nodeset, because every operating point of the buffer's loop
* otherwise needs gmin stepping.

.options method=gear reltol=1e-6 vntol=1e-10

* reference, bias current and supply, trim outputs returned to vdd
vdd vdd 0 {vdd}
vref vrefs 0 0.5
rref vrefs vref 0.1
ibias 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p
xbias ibias vref ibuf icmp vdd vdd vdd vdd rt rt vdd 0 farspan_bias

* ladder stand-in, a source behind the ladder's 5 kohm
vstep lad 0 dc 0.125 ac 0
xrsa lad inp 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xrsb lad inp 0 sky130_fd_pr__res_high_po w=5.73 l=175.205

* buffer with its feedback cell and load
vgain_src gain_s 0 {vdd}
rgain gain_s gain2 200
xbuf inp inm vout ibuf vdd 0 farspan_buffer
xfb vout inm gain2 vdd 0 farspan_feedback
cload vout 0 10p
rload vout 0 20k

* comparator in the auto-zero state, logic inputs through 200 ohm
vfast fasts 0 dc 0
rfast fasts fast 200
vaz azs 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 110n 0)
raz azs az 200
vblank blanks 0 dc 0
rblank blanks blank 200
vstrobe strobes 0 dc 0
rstrobe strobes strobe 200
vcalen calens 0 {vdd}
rcalen calens calen 200
xcmp vout az fast blank strobe calen dec icmp d1p d1p d1n d1n d2p d2p d2n d2n d3p d3p d3n d3n vdd 0
+ farspan_comparator
cdec dec 0 5f

* Held-node ties, as in the comparator bench: 1 Tohm and 1 nH outside the noise analyses, 1 ohm
* and 1 TH (open above 1 Hz) for .noise and .ac.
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

.csparam supply={vdd}

.control
set num_threads=1
option sparse
let lsb = 244.14u
let taz = 12u
let tfast = 4u
let first = 9u
let bypass = 1u
set delays = ( 9e-6 19e-6 29e-6 39e-6 49e-6 )

* buffer transfer at gain 2 and gain 1, five ladder levels over codes 256 to 4095
let buffer_low = 256 * 0.5 / 4096
let buffer_high = 4095 * 0.5 / 4096
let buffer_step = (buffer_high - buffer_low) / 4
echo "buffer_in_low_v = $&buffer_low"
echo "buffer_in_high_v = $&buffer_high"
foreach g 2 1
  if $g = 2
    alter vgain_src dc = $&supply
  else
    alter vgain_src dc = 0
  end
  dc vstep $&buffer_low $&buffer_high $&buffer_step
  let last = length(v(vout)) - 1
  let slope = (v(vout)[last] - v(vout)[0]) / (v(lad)[last] - v(lad)[0])
  let offset = v(vout)[0] - slope * v(lad)[0]
  let deviation = v(vout) - offset - slope * v(lad)
  echo "buffer_g{$g}_offset_v = $&offset"
  echo "buffer_g{$g}_gain = $&slope"
  foreach i 1 2 3
    let value = deviation[$i]
    echo "buffer_g{$g}_dev{$i}_v = $&value"
  end
end
alter vgain_src dc = $&supply
setplot const

* Held node voltages: the auto-zero state is the transient's operating point at 250 mV (bit 10's
* auto-zero level), the judge state 2 us after the release. At tt the latch input then differs
* from its value at the first decision (9 us) by less than 0.001 LSB at the input.
let trelease = 110n
let tjudge = trelease + 2u
save vout xcmp.g1p xcmp.g1n xcmp.g2p xcmp.g2n xcmp.g3p xcmp.g3n d3n d3p
tran 50n $&tjudge
set heldplot = $curplot
let latchin = v(d3n) - v(d3p)
foreach node 1p 1n 2p 2n 3p 3n
  meas tran az{$node} find v(xcmp.g{$node}) at=50n
  meas tran judge{$node} find v(xcmp.g{$node}) at=$&tjudge
end
meas tran residual find latchin at=$&tjudge
save all

* noise in the auto-zero state, at the stored input difference
setplot const
foreach node 1p 1n 2p 2n 3p 3n
  let held = {$heldplot}.az{$node}
  alter vh{$node} dc = $&held
  alter rh{$node} = 1
  alter lh{$node} = 1e12
end
alter vstep acmag = 1
noise v(store) vstep dec 10 10 1g 1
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
ac dec 10 10 1g
let hstore = v(store)/v(vout)
let hstoremag = mag(hstore)
meas ac fstore when hstoremag=0.7071 fall=1
set azac = $curplot

* noise left over from the fast phase, which the slow phase lets decay with the auto-zero tau
alter vfast dc = $&supply
noise v(store) vstep dec 10 10 1g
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
noise v(d3n, d3p) vstep dec 10 10 1g 1
set jnoiseint = $curplot
setplot previous
set jnoise = $curplot
let sseries = onoise_r.xcmp.xrf.rbody^2 + onoise_r.xcmp.xrf.rhead^2 + onoise_r.xcmp.xrfd.rbody^2 + onoise_r.xcmp.xrfd.rhead^2
let sseries = sseries + onoise.m.xcmp.xsfn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xcmp.xsfp.msky130_fd_pr__pfet_01v8^2 + onoise.m.xcmp.xsfd.msky130_fd_pr__nfet_01v8^2
noise v(vout) vstep dec 10 10 1g
setplot previous
set voutnoise = $curplot
ac dec 10 10 1g
let hlatch = v(d3n, d3p)/v(vout)
let hpre = v(d3n, d3p)/(v(xcmp.vf) - v(xcmp.vfd))
let hfilter = mag((v(xcmp.vf) - v(xcmp.vfd))/v(vout))
meas ac ffilter when hfilter=0.7071 fall=1
set jac = $curplot

* noise that the filter takes while it is bypassed at the start of a later decision, which then
* decays with the filter's own time constant until the strobe
alter vfast dc = $&supply
noise v(xcmp.vf, xcmp.vfd) vstep dec 10 10 1g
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
let gpre = mag({$jac}.hpre[20])
let hj = {$jac}.hlatch/gpre
let haz = {$azac}.hstore
let svout = {$voutnoise}.onoise_spectrum^2
let sj = {$jnoise}.onoise_spectrum^2/gpre^2
let saz = {$aznoise}.onoise_spectrum^2
let hlatchmag = mag({$jac}.hlatch[20])
let sfilter = 0*f + {$jnoise}.sseries[20]/hlatchmag^2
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
let voutflicker = sqrt(svout[20])/1n
echo "vout_white_nv = $&voutwhite"
echo "vout_1k_nv = $&voutflicker"
let filterseries = sqrt(sfilter[20])/1n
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

* static error: the vout step that brings the latch input at the first decision back to zero,
* through the judge state's gain at 1 kHz
let gain = real({$jac}.hlatch[20])
let static = -{$heldplot}.residual / gain
let static_lsb = static / lsb
echo "comparator_static_v = $&static"
echo "comparator_static_lsb = $&static_lsb"
let noise = decisionworst * 1u
echo "comparator_noise_v = $&noise"
echo "decision_noise_uv = $&decisionworst"
echo "note: the noise figures are .noise estimates, the transient run is noiseless"
.endc
.end
