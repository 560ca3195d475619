farspan_trim alone, code steps at the N8 and N11 currents with the node at 0, 0.25 and 0.5 V

vdd vdd 0 {vdd}

* reference currents of N8 (1.5625 uA) and N11 (195 nA) through nfet mirrors as in farspan_bias
iset8 vdd g8 1.5625u
xdiode8 g8 g8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xsink8 iref8 g8 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
iset11 vdd g11 195.3125n
xdiode11 g11 g11 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink11 iref11 g11 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code inputs behind 1 kohm, levels set by the control section
vd1 d1s 0 dc 0
vd2 d2s 0 dc 0
vd4 d4s 0 dc 0
vd8 d8s 0 dc 0
vd16 d16s 0 dc 0
vdh dhs 0 dc 0
rd1 d1s d1 1k
rd2 d2s d2 1k
rd4 d4s d4 1k
rd8 d8s d8 1k
rd16 d16s d16 1k
rdh dhs dh 1k

* each node into the ladder's thevenin resistance, two 2r legs of res_high_po
vnode thevenin 0 dc 0.25
xt8 node8 iref8 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr8a node8 load8 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr8b node8 load8 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
vload8 load8 thevenin 0
xt11 node11 iref11 d1 d2 d4 d8 d16 dh vdd 0 farspan_trim
xr11a node11 load11 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
xr11b node11 load11 0 sky130_fd_pr__res_high_po w=5.73 l=175.3
vload11 load11 thevenin 0

.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let supply = v(vdd)

* results live in the const plot, which every later analysis can see
setplot const
let high = op1.supply
let levels = vector(3)
let levels[0] = 0
let levels[1] = 0.25
let levels[2] = 0.5
let currents = vector(34 * 2)
let gap_steps = 0
let half_steps = 0.5
let node_low = 1
let steps = vector(2)
let steps[0] = 1
let steps[1] = 1
let node_high = 0
let point = 0

while point < 3
  let vth = levels[point]
  alter vnode dc = $&vth

  * every code of the five binary cells, then the half cell alone
  let code = 0
  while code < 33
    let bit = code - 2 * floor(code / 2)
    let level = bit * high * (code lt 32)
    alter vd1 dc = $&level
    let bit = floor(code / 2) - 2 * floor(code / 4)
    let level = bit * high * (code lt 32)
    alter vd2 dc = $&level
    let bit = floor(code / 4) - 2 * floor(code / 8)
    let level = bit * high * (code lt 32)
    alter vd4 dc = $&level
    let bit = floor(code / 8) - 2 * floor(code / 16)
    let level = bit * high * (code lt 32)
    alter vd8 dc = $&level
    let bit = floor(code / 16) - 2 * floor(code / 32)
    let level = bit * high * (code lt 32)
    alter vd16 dc = $&level
    let level = high * (code eq 32)
    alter vdh dc = $&level
    op
    let currents[code] = i(vload8)
    let currents[code + 34] = i(vload11)
    if v(node8) < node_low
      let node_low = v(node8)
    end
    if v(node11) > node_high
      let node_high = v(node11)
    end
    let code = code + 1
  end

  * steps of each trim in its own mean step
  let k = 0
  while k < 2
    let first = k * 34
    let trace = currents[first,first + 31]
    let gaps = trace[1,31] - trace[0,30]
    let step = mean(gaps)
    if step < steps[k]
      let steps[k] = step
    end
    let worst = vecmax(gaps) / step
    if worst > gap_steps
      let gap_steps = worst
    end
    let half = (currents[first + 32] - currents[first]) / step
    if abs(half - 0.5) > abs(half_steps - 0.5)
      let half_steps = half
    end
    let k = k + 1
  end
  let point = point + 1
end

echo "gap_steps = $&gap_steps"
echo "half_steps = $&half_steps"
let step8 = steps[0] * 1e9
let step11 = steps[1] * 1e9
echo "step8_na = $&step8"
echo "step11_na = $&step11"
echo "node_low_v = $&node_low"
echo "node_high_v = $&node_high"
.endc

.end
