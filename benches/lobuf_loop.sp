lo buffer first stage loop gain, opened at the inverter gates

* the supply comes through 10 ohm with no decoupling, so that a loop that the chain closes
* through its own supply current is in the reading too
vsup sup 0 dc {vdd}
rsup sup vdd 10

* one chain at rest, its lo input behind the 50 ohm source, its output loaded by the total
* capacitance of an lo net in the extraction of the drawn core (89 fF, layout notes). the
* whole buffer sits beside it, idle, so that the open chain is read from the same cell file.
x0 vdd 0 0 0 0 0 0 0 0 0 idle0 idle45 idle90 idle135 idle180 idle225 idle270 idle315 lobuf
x1 vdd 0 lo_in lo gate a lobuf_chain_open
rlo lo_in 0 50
cw_lo lo 0 89f

* break at the gates, closed at dc
lbreak a gate 1e6
cinject inject gate 1
vinject inject 0 dc 0 ac 1

* replica of the first inverter keeps its gate load on a, with stage 2's gates as its load
xrn1 replica a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1 replica a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn2 0 replica 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 vdd replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
echo first stage at rest: a $&v(a) V, b $&v(x1.b) V

* phase margin is worked out by tools/post.tcl
ac dec 50 1k 100g
let returned = v(a)/v(gate)
wrdata lobuf_loop.txt returned
.endc

.end
