FarSpanRefDac ladder weights and trim-node transfers for the model, dc

* The leg drivers are left out: at dc their outputs sit at the rails, and gates driven from
* sources converge in a few iterations where the drivers take thirty.

vdd vdd 0 {vdd}

* ideal rails at the ladder's pins; the model adds the rails' resistance itself
vref vref 0 0.5
vrefn vrefn 0 0

* the rails apart: the reference's 0.1 ohm and farspan_core's met4 trunk, each under a test current
vrailp railp0 0 0
rrailp railp0 railp1 0.1
rtrunkp railp1 railp2 sky130_fd_pr__res_generic_m4 w=25 l=12
irailp railp2 0 1m
vrailn railn0 0 0
rrailn railn0 railn1 0.1
rtrunkn railn1 railn2 sky130_fd_pr__res_generic_m4 w=25 l=12
irailn railn2 0 1m

* One sweep sets every state: step 0 has every leg at vrefn, steps 1 to 13 turn on legs 0 to 11
* and the terminating leg alone, steps 14 to 17 drive 1 uA into N8, N9, N10 and OUT.
vsel sel 0 dc 0
bh0 h0 0 v = {vdd} * (abs(v(sel) - 1) < 0.5)
bl0 l0 0 v = {vdd} * (abs(v(sel) - 1) >= 0.5)
bh1 h1 0 v = {vdd} * (abs(v(sel) - 2) < 0.5)
bl1 l1 0 v = {vdd} * (abs(v(sel) - 2) >= 0.5)
bh2 h2 0 v = {vdd} * (abs(v(sel) - 3) < 0.5)
bl2 l2 0 v = {vdd} * (abs(v(sel) - 3) >= 0.5)
bh3 h3 0 v = {vdd} * (abs(v(sel) - 4) < 0.5)
bl3 l3 0 v = {vdd} * (abs(v(sel) - 4) >= 0.5)
bh4 h4 0 v = {vdd} * (abs(v(sel) - 5) < 0.5)
bl4 l4 0 v = {vdd} * (abs(v(sel) - 5) >= 0.5)
bh5 h5 0 v = {vdd} * (abs(v(sel) - 6) < 0.5)
bl5 l5 0 v = {vdd} * (abs(v(sel) - 6) >= 0.5)
bh6 h6 0 v = {vdd} * (abs(v(sel) - 7) < 0.5)
bl6 l6 0 v = {vdd} * (abs(v(sel) - 7) >= 0.5)
bh7 h7 0 v = {vdd} * (abs(v(sel) - 8) < 0.5)
bl7 l7 0 v = {vdd} * (abs(v(sel) - 8) >= 0.5)
bh8 h8 0 v = {vdd} * (abs(v(sel) - 9) < 0.5)
bl8 l8 0 v = {vdd} * (abs(v(sel) - 9) >= 0.5)
bh9 h9 0 v = {vdd} * (abs(v(sel) - 10) < 0.5)
bl9 l9 0 v = {vdd} * (abs(v(sel) - 10) >= 0.5)
bh10 h10 0 v = {vdd} * (abs(v(sel) - 11) < 0.5)
bl10 l10 0 v = {vdd} * (abs(v(sel) - 11) >= 0.5)
bh11 h11 0 v = {vdd} * (abs(v(sel) - 12) < 0.5)
bl11 l11 0 v = {vdd} * (abs(v(sel) - 12) >= 0.5)
bht ht 0 v = {vdd} * (abs(v(sel) - 13) < 0.5)
blt lt 0 v = {vdd} * (abs(v(sel) - 13) >= 0.5)
bi8 0 n8 i = 1u * (abs(v(sel) - 14) < 0.5)
bi9 0 n9 i = 1u * (abs(v(sel) - 15) < 0.5)
bi10 0 n10 i = 1u * (abs(v(sel) - 16) < 0.5)
bi11 0 out i = 1u * (abs(v(sel) - 17) < 0.5)

xl out n8 n9 n10 vref vrefn 0 h0 l0 h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 h7 l7 h8 l8 h9 l9 h10 l10 h11 l11 ht lt farspan_ladder

.options reltol=1e-6 vntol=1e-10 abstol=1e-14

.control
set num_threads=1
dc vsel 0 17 1

* rails
let rail = -v(railp2)[0] / 1m
echo "ladder_rail_ref_ohm = $&rail"
let rail = -v(railn2)[0] / 1m
echo "ladder_rail_gnd_ohm = $&rail"

* legs
let base = v(out)[0]
echo "ladder_offset_v = $&base"
let step = 1
foreach leg 0 1 2 3 4 5 6 7 8 9 10 11 t
  let weight = (v(out)[step] - base) / 0.5
  echo "ladder_weight_$leg = $&weight"
  let step = step + 1
end

* trim-node transfers, OUT's own and the ratio of each node to the next
let z = (v(out)[14,17] - base) / 1u
let zout = z[3]
echo "ladder_zout_ohm = $&zout"
foreach k 8 9 10
  let ratio = z[$k - 8] / z[$k - 7]
  echo "ladder_ratio_$k = $&ratio"
end
.endc

.end
