farspan_ladder alone, terminating leg step with the gates driven from 1 ns sources

vdd vdd 0 {vdd}
vrefs vrefs 0 0.5
rref vrefs vref 0.1
vrefn vrefn 0 0

* gate sources behind 1 kohm, code 0x555 on the legs
vhi hi 0 {vdd}
vlo lo 0 0
rh0 hi h0 1k
rl0 lo l0 1k
rh1 lo h1 1k
rl1 hi l1 1k
rh2 hi h2 1k
rl2 lo l2 1k
rh3 lo h3 1k
rl3 hi l3 1k
rh4 hi h4 1k
rl4 lo l4 1k
rh5 lo h5 1k
rl5 hi l5 1k
rh6 hi h6 1k
rl6 lo l6 1k
rh7 lo h7 1k
rl7 hi l7 1k
rh8 hi h8 1k
rl8 lo l8 1k
rh9 lo h9 1k
rl9 hi l9 1k
rh10 hi h10 1k
rl10 lo l10 1k
rh11 lo h11 1k
rl11 hi l11 1k

* terminating leg: L falls at 20 ns, H rises 2 ns later
vht htd 0 pulse(0 {vdd} 22n 1n 1n 1u 2u)
vlt ltd 0 pulse({vdd} 0 20n 1n 1n 1u 2u)
rht htd ht 1k
rlt ltd lt 1k

xl out n8 n9 n10 vref vrefn 0 h0 l0 h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 h7 l7 h8 l8 h9 l9 h10 l10 h11 l11 ht lt farspan_ladder

* buffer input pair gate on OUT, msb trim outputs on N8 to N10
xload vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=72 m=72
xtrim8 n8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim9 n9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim10 n10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save out vref vrefn ht lt
tran 100p 120n
meas tran off find v(out) at=19n
meas tran on find v(out) at=115n
meas tran ref find v(vref) at=115n
meas tran refn find v(vrefn) at=115n
let term = (on - off) / ((ref - refn) / 4096)
echo "term_lsb = $&term"
.endc

.end
