farspan_trim steps with farspan_bias, worst of the nodes' range ends, 0 and 0.5 V

vdd vdd 0 {vdd}

* bench sources
vrefs vrefs 0 0.5
rref vrefs vref 0.1
ibias 0 ibias 10u
rbias ibias 0 10meg
cbias ibias 0 1p

xbias ibias vref ibuf icmp itr8 itr9 itr10 itr11 rt rt vdd 0 farspan_bias
* the buffer's and comparator's bias inputs, each a pfet diode
xlbuf ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inputs, logic levels set by the control section
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd4 d4 0 dc 0
vd8 d8 0 dc 0
vd16 d16 0 dc 0
vdh dh 0 dc 0

* each trim into a replica of the ladder's thevenin resistance, its voltage set by the control section
vmid mid 0 0.25
xt8 node8 itr8 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr8a node8 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr8b node8 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xt9 node9 itr9 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr9a node9 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr9b node9 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xt10 node10 itr10 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr10a node10 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr10b node10 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xt11 node11 itr11 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr11a node11 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr11b node11 mid 0 sky130_fd_pr__res_high_po w=5.73 l=175.3

.options reltol=1e-6 vntol=1e-10 abstol=1e-15 klu

.control
set num_threads=1
op
let supply = v(vdd)

* results live in the const plot, which every later analysis can see
setplot const
let high = op1.supply
let levels = vector(32 * 4)
let halves = vector(4)
* the range's two ends, where the cascodes' headroom and the off switches' leakage are at
* their extremes
let points = vector(2)
let points[0] = 0
let points[1] = 0.5

* steps in LSB at the 1.0 V output, where node k reaches it through 2^(k - 11) and gain 2
let lsb = 1.0 / 4096
let step_lsb = 0.5
let worst_gap = 0
let half_lsb = 0.25

let point = 0
while point < 2
  let thevenin = points[point]
  alter vmid dc = $&thevenin

  * every code of the five binary cells, half cell off
  alter vdh dc = 0
  let code = 0
  while code < 32
    let bit = code - 2 * floor(code / 2)
    let level = bit * high
    alter vd1 dc = $&level
    let bit = floor(code / 2) - 2 * floor(code / 4)
    let level = bit * high
    alter vd2 dc = $&level
    let bit = floor(code / 4) - 2 * floor(code / 8)
    let level = bit * high
    alter vd4 dc = $&level
    let bit = floor(code / 8) - 2 * floor(code / 16)
    let level = bit * high
    alter vd8 dc = $&level
    let bit = floor(code / 16)
    let level = bit * high
    alter vd16 dc = $&level
    op
    let levels[code] = v(node8)
    let levels[code + 32] = v(node9)
    let levels[code + 64] = v(node10)
    let levels[code + 96] = v(node11)
    let code = code + 1
  end

  * half cell alone
  alter vd1 dc = 0
  alter vd2 dc = 0
  alter vd4 dc = 0
  alter vd8 dc = 0
  alter vd16 dc = 0
  alter vdh dc = $&high
  op
  let halves[0] = v(node8) - levels[0]
  let halves[1] = v(node9) - levels[32]
  let halves[2] = v(node10) - levels[64]
  let halves[3] = v(node11) - levels[96]

  let k = 0
  while k < 4
    let first = k * 32
    let scale = 2 * 2^(k - 3) / lsb
    let trace = levels[first,first + 31] * scale
    let gaps = trace[1,31] - trace[0,30]
    let mean = mean(gaps)
    if abs(mean - 0.5) > abs(step_lsb - 0.5)
      let step_lsb = mean
    end
    if vecmax(gaps) > worst_gap
      let worst_gap = vecmax(gaps)
    end
    let half = halves[k] * scale
    if abs(half - 0.25) > abs(half_lsb - 0.25)
      let half_lsb = half
    end
    let k = k + 1
  end
  let point = point + 1
end

echo "step_lsb = $&step_lsb"
echo "half_lsb = $&half_lsb"
echo "worst_gap_lsb = $&worst_gap"
.endc

.end
