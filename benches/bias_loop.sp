bias loop gain, opened at the gate of the k = 4 mirror device

vsup sup 0 dc {vdd}
rsup sup vdd 10
x1 vdd 0 lo lo lo hi lna mix if comp ifq compq det cmp gate_m2 vn bias_open
rlo lo 0 1k
rhi hi vdd 1k

* the inductor closes the loop at dc and the capacitor drives the opened gate for ac.
lbreak vn gate_m2 1e6
cinject inject gate_m2 1
vinject inject 0 dc 0 ac 1
.nodeset v(vn)=0.75 v(x0.vn)=0.75

* intact cell beside the opened one, to show that opening the loop leaves the bias point alone
x0 vdd 0 lo lo lo hi lna0 mix0 if0 comp0 ifq0 compq0 det0 cmp0 bias
valna0 lna0 lnad0 0
xlna0 lnad0 lnad0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmix0 mix0 mix0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif0 if0 if0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp0 comp0 comp0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq0 ifq0 ifq0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq0 compq0 compq0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet0 det0 det0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp0 cmp0 cmp0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads of the opened cell
valna lna lnad 0
xlna lnad lnad 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmix mix mix 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif if if 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp comp comp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq ifq ifq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq compq compq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet det det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp cmp cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op
let ilna = i(valna)
let ilna0 = i(valna0)

* a loop left in the zero-current state would show a tiny gain, so it prints nothing
let opened_ok = 1
if ilna < 2u
  echo error: bias loop is not conducting
  let opened_ok = 0
end
if abs(ilna/ilna0 - 1) > 0.01
  echo error: opened loop sits off the intact cell bias point
  let opened_ok = 0
end

if opened_ok = 1
  ac dec 50 1k 10g
  let loop_gain = v(vn)/v(gate_m2)
  wrdata bias_loop.txt loop_gain
end
.endc

.end
