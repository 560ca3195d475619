farspan_driver alone, dead time into the gates of the widest leg's switch pair

vdd vdd 0 {vdd}
vrefs vrefs 0 0.5
rref vrefs vref 0.1
vrefn vrefn 0 0

* code bit from the logic, 1 ns edges behind 1 kohm
vbit bit 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
rbit bit in 1k

xd in h l vdd 0 farspan_driver

* msb leg: switch pair on its switched node, 2R to a ladder node near mid-scale
xsr s h vref 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xsg s l vrefn 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
vnode node 0 0.25
rleg s node 10k

.control
set num_threads=1
save h l in vdd
tran 10p 100n
let half = v(vdd)[0] / 2
meas tran lfall when v(l) = $&half fall = 1
meas tran hrise when v(h) = $&half rise = 1
meas tran hfall when v(h) = $&half fall = 1
meas tran lrise when v(l) = $&half rise = 1
let rising = (hrise - lfall) * 1e9
let falling = (lrise - hfall) * 1e9
let dead = rising
if falling < rising
  let dead = falling
end
echo "dead_rise_ns = $&rising"
echo "dead_fall_ns = $&falling"
echo "dead_time_ns = $&dead"
.endc

.end
