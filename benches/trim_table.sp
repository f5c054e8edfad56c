bias trim table of the mixer branch, codes 0 to 15

.param code0=0 code1=0 code2=0 code3=0
vsup sup 0 dc {vdd}
rsup sup vdd 10
x1 vdd 0 t0 t1 t2 t3 lna mix if comp ifq compq det cmp bias
.nodeset v(x1.vn)=0.75

* trim bits from logic outputs
vt0 t0s 0 dc {code0*vdd}
vt1 t1s 0 dc {code1*vdd}
vt2 t2s 0 dc {code2*vdd}
vt3 t3s 0 dc {code3*vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k

* loads
vamix mix mixd 0
xmix mixd mixd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlna lna lna 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif if if 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp comp comp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq ifq ifq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq compq compq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet det det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp cmp cmp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
setplot new
set table = $curplot
let imix = vector(16) * 0
let valid = 1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  reset
  op
  let icode = i(vamix)
  echo code $code mixer branch $&icode A
  set point = $curplot
  setplot $table
  let imix[$code] = {$point}.icode
  if imix[$code] < 1u
    echo error: no mixer branch current at code $code
    let valid = 0
  end
  setplot $point
end

* steps and span are worked out by tools/post.tcl
setplot $table
if valid = 1
  let code = vector(16)
  setscale code
  wrdata trim_table.txt imix
end
.endc

.end
