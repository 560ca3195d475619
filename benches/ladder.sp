farspan_ladder with its drivers, dc and dead time

vdd vdd 0 {vdd}
vrefs vrefs 0 0.5
rref vrefs vref 0.1
rrefn vrefn 0 0.1

* reference trunks to the ladder's star points, as in farspan_core
rtrunkref vref vref_star sky130_fd_pr__res_generic_m4 w=60 l=12
rtrunkrefn vrefn vrefn_star sky130_fd_pr__res_generic_m4 w=60 l=12

* code inputs behind 200 ohm, logic levels set by the control section
vin0 in0_s 0 dc 0
rin0 in0_s in0 200
vin1 in1_s 0 dc 0
rin1 in1_s in1 200
vin2 in2_s 0 dc 0
rin2 in2_s in2 200
vin3 in3_s 0 dc 0
rin3 in3_s in3 200
vin4 in4_s 0 dc 0
rin4 in4_s in4 200
vin5 in5_s 0 dc 0
rin5 in5_s in5 200
vin6 in6_s 0 dc 0
rin6 in6_s in6 200
vin7 in7_s 0 dc 0
rin7 in7_s in7 200
vin8 in8_s 0 dc 0
rin8 in8_s in8 200
vin9 in9_s 0 dc 0
rin9 in9_s in9 200
vin10 in10_s 0 dc 0
rin10 in10_s in10 200
vin11 in11_s 0 dc 0 pulse(0 {vdd} 20n 1n 1n 40n 200n)
rin11 in11_s in11 200
vint int_s 0 dc 0
rint int_s int 200

* one driver per leg
xd0 in0 h0 l0 vdd 0 farspan_driver
xd1 in1 h1 l1 vdd 0 farspan_driver
xd2 in2 h2 l2 vdd 0 farspan_driver
xd3 in3 h3 l3 vdd 0 farspan_driver
xd4 in4 h4 l4 vdd 0 farspan_driver
xd5 in5 h5 l5 vdd 0 farspan_driver
xd6 in6 h6 l6 vdd 0 farspan_driver
xd7 in7 h7 l7 vdd 0 farspan_driver
xd8 in8 h8 l8 vdd 0 farspan_driver
xd9 in9 h9 l9 vdd 0 farspan_driver
xd10 in10 h10 l10 vdd 0 farspan_driver
xd11 in11 h11 l11 vdd 0 farspan_driver
xdt int ht lt vdd 0 farspan_driver

xl out n8 n9 n10 vref_star vrefn_star 0 h0 l0 h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 h7 l7 h8 l8 h9 l9 h10 l10 h11 l11 ht lt farspan_ladder

* next stages: the trims at code 0 with their bias, the buffer's input pair on OUT
ibias 0 ibias 10u
rbias ibias 0 10meg
xbias ibias vref ibuf icmp itr8 itr9 itr10 itr11 rt rt vdd 0 farspan_bias
xlbuf ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rcode 0 code0 200
xt8 n8 itr8 code0 code0 code0 code0 code0 code0 vdd 0 farspan_trim
xt9 n9 itr9 code0 code0 code0 code0 code0 code0 vdd 0 farspan_trim
xt10 n10 itr10 code0 code0 code0 code0 code0 code0 vdd 0 farspan_trim
xt11 out itr11 code0 code0 code0 code0 code0 code0 vdd 0 farspan_trim
xpair vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=216 m=216

* replica of a leg unit for the leg currents
irep 0 rep 10u
xrep1 rep 0 0 sky130_fd_pr__res_high_po w=5.73 l=175.205
xrep2 rep 0 0 sky130_fd_pr__res_high_po w=5.73 l=175.205

.options reltol=1e-6 vntol=1e-10 abstol=1e-14

.control
set num_threads=1
op
let supply = v(vdd)
let replica = v(rep)

* results live in the const plot, which every later analysis can see
setplot const
let half = op1.supply / 2
let runit = op1.replica / 10u
let p = 0
let k = 0
let i = 0
let index = 0
let results = vector(5)
let ronref = vector(13)
let rongnd = vector(13)
let patterns = vector(2)
let patterns[0] = 1365
let patterns[1] = 2730
let codes = vector(8)
let codes[1] = 255
let codes[2] = 256
let codes[3] = 1365
let codes[4] = 2047
let codes[5] = 2048
let codes[6] = 2730
let codes[7] = 4095
let vout = vector(8)
let term = vector(2)
* on-resistance of every switch, from two alternating codes
while p < 2
  let code = patterns[p]
  let k = 0
  while k < 12
    let level = (floor(code / 2^k) - 2 * floor(code / 2^(k + 1))) * 2 * half
    alter vin$&k dc = $&level
    let k = k + 1
  end
  let level = (1 - p) * 2 * half
  alter vint dc = $&level
  op
  let index = 0
  foreach leg 0 1 2 3 4 5 6 7 8 9 10 11 t
    let current = (v(xl.m$leg) - v(xl.s$leg)) / runit
    if v(h$leg) > half
      let ronref[index] = (v(xl.s$leg) - v(vref_star)) / current
    else
      let rongnd[index] = (v(xl.s$leg) - v(vrefn_star)) / current
    end
    let index = index + 1
  end
  let p = p + 1
end
let results[0] = vecmax(ronref)
let results[1] = vecmax(rongnd)
let results[2] = vecmax(abs(ronref - rongnd))

* ladder output at sampled codes, terminating leg off
alter vint dc = 0
let i = 0
while i < 8
  let code = codes[i]
  let k = 0
  while k < 12
    let level = (floor(code / 2^k) - 2 * floor(code / 2^(k + 1))) * 2 * half
    alter vin$&k dc = $&level
    let k = k + 1
  end
  op
  let vout[i] = v(out)
  let i = i + 1
end
let lsb = 0.5 / 4096
let line = vout[0] + (vout[7] - vout[0]) * codes / 4095
let inl = (vout - line) / lsb
let worst = vecmax(abs(inl))
let results[4] = worst
if vecmax(inl) < worst
  let results[4] = -worst
end

* terminating leg on against off at mid-scale
let k = 0
while k < 12
  let level = (floor(2048 / 2^k) - 2 * floor(2048 / 2^(k + 1))) * 2 * half
  alter vin$&k dc = $&level
  let k = k + 1
end
op
let term[0] = v(out)
let level = 2 * half
alter vint dc = $&level
op
let term[1] = v(out)
let results[3] = (term[1] - term[0]) / ((v(vref_star) - v(vrefn_star)) / 4096)
alter vint dc = 0

* dead time of leg 11 with the ladder at 0x555, input pulsed
let k = 0
while k < 11
  let level = (floor(1365 / 2^k) - 2 * floor(1365 / 2^(k + 1))) * 2 * half
  alter vin$&k dc = $&level
  let k = k + 1
end
save h11 l11
tran 20p 90n
meas tran lfall when v(l11) = $&half fall = 1
meas tran hrise when v(h11) = $&half rise = 1
meas tran hfall when v(h11) = $&half fall = 1
meas tran lrise when v(l11) = $&half rise = 1
let dead = (hrise - lfall) * 1e9
let deadfall = (lrise - hfall) * 1e9
if deadfall < dead
  let dead = deadfall
end

let ron_ref = results[0]
let ron_gnd = results[1]
let ron_diff = results[2]
let uncal_inl = results[4]
let termstep = results[3]
echo "ron_ref_ohm = $&ron_ref"
echo "ron_gnd_ohm = $&ron_gnd"
echo "ron_diff_ohm = $&ron_diff"
echo "dead_time_ns = $&dead"
echo "uncal_inl_lsb = $&uncal_inl"
echo "term_lsb = $&termstep"
.endc

.end
