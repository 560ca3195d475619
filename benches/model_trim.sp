FarSpanRefDac trim cell currents with farspan_bias for the model, dc

vdd vdd 0 {vdd}
vrefs vrefs 0 0.5
rref vrefs vref 0.1
ibias 0 ibias 10u
rbias ibias 0 10meg
cbias ibias 0 1p

* trims with their bias as in the core, the buffer's and comparator's bias inputs as pfet diodes
xbias ibias vref ibuf icmp itr8 itr9 itr10 itr11 rt rt vdd 0 farspan_bias
xlbuf ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* every cell input on one source; each node held at mid-scale, where its current is measured
vcells cells 0 dc 0
xt8 node8 itr8 cells cells cells cells cells cells vdd 0 farspan_trim
xt9 node9 itr9 cells cells cells cells cells cells vdd 0 farspan_trim
xt10 node10 itr10 cells cells cells cells cells cells vdd 0 farspan_trim
xt11 node11 itr11 cells cells cells cells cells cells vdd 0 farspan_trim
vnode8 node8 0 0.25
vnode9 node9 0 0.25
vnode10 node10 0 0.25
vnode11 node11 0 0.25

.options reltol=1e-6 vntol=1e-10 abstol=1e-15 klu

.control
set num_threads=1

* Each bias operating point takes hundreds of iterations, so the cells are not switched one at a
* time: the switches' leakage into each node with every cell off, then each cell's switches with
* every cell on. The model bench writes the probes, which depend on the netlist's device names.
op
* off currents
alter vcells dc = $&v(vdd)
op
* cell currents
.endc

.end
