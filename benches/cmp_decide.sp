comparator decisions at 1 mV either way, 8 MHz strobe timing

.param cm=0.85
vsup sup 0 dc {vdd}
rsup sup vdd 10
x1 vdd 0 det det_ref strobe out ib comparator
vbias bias_sup 0 dc {vdd}
iib bias_sup ib 10u
cout out 0 10f

* inputs through the detector's filter resistance and capacitance, changed at each bit start
vdet det_src 0 pwl(0 {cm+0.5m} 1.5u {cm+0.5m} 1.501u {cm-0.5m} 2u {cm-0.5m} 2.001u {cm-0.5m} 2.5u {cm-0.5m} 2.501u {cm+0.5m} 3u {cm+0.5m} 3.001u {cm+0.5m} 3.5u {cm+0.5m} 3.501u {cm-0.5m} 4u {cm-0.5m} 4.001u {cm+0.5m} 4.5u {cm+0.5m} 4.501u {cm-0.5m})
vref ref_src 0 pwl(0 {cm-0.5m} 1.5u {cm-0.5m} 1.501u {cm+0.5m} 2u {cm+0.5m} 2.001u {cm+0.5m} 2.5u {cm+0.5m} 2.501u {cm-0.5m} 3u {cm-0.5m} 3.001u {cm-0.5m} 3.5u {cm-0.5m} 3.501u {cm+0.5m} 4u {cm+0.5m} 4.001u {cm-0.5m} 4.5u {cm-0.5m} 4.501u {cm+0.5m})
rdet det_src det 22k
rref ref_src det_ref 22k
cdet det 0 1p
cref det_ref 0 1p

* strobe 437.5 ns into each 500 ns bit, high for 125 ns
vstrobe strobe_src 0 pulse(0 {vdd} 1.4375u 100p 100p 125n 500n)
rstrobe strobe_src strobe 100

.control
set num_threads=1
set wr_singlescale

* one waveform file a common mode, counted by tools/cmp_decide_post.tcl
foreach level 0.75 0.85 0.95
  alterparam cm = $level
  reset
  save v(out) v(vdd) i(vsup)
  tran 0.2n 5.2u
  wrdata cmp_decide_$level v(out) v(vdd) i(vsup)
end
.endc

.end
