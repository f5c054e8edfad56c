if amplitude at which the comparator flips against the 56 mV reference tone

.param if_db=0 ref_amp=56m
.param if_amp={56m * pwr(10, if_db / 20)}
vsup sup 0 dc {vdd}
rsup sup vdd 10

* detector and comparator as in the receiver
x1 vdd 0 if_p if_n ifq_p ifq_n ref_p ref_n rst det det_ref test_en atest ib_det detector
x2 vdd_cmp 0 det det_ref strobe cmp ib_cmp comparator
vsup_cmp sup_cmp 0 dc {vdd}
rsup_cmp sup_cmp vdd_cmp 10
vbias bias_sup 0 dc {vdd}
iib_det bias_sup ib_det 10u
iib_cmp bias_sup ib_cmp 10u
catest atest 0 10p
ratest atest 0 1meg
ccmp cmp 0 5f

* tones, 10 MHz, each side behind 100 ohm
* the if sides sit 20 mV apart, as a mixer and if stage offset would leave them
vif_p if_p_src 0 dc 1.21 sin(1.21 {if_amp} 10meg 0 0 0)
vif_n if_n_src 0 dc 1.19 sin(1.19 {if_amp} 10meg 0 0 180)
vref_p ref_p_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 0)
vref_n ref_n_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 180)
rif_p if_p_src if_p 100
rif_n if_n_src if_n 100
* the q output carries the same tone in quadrature
vifq_p ifq_p_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 90)
vifq_n ifq_n_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 270)
rifq_p ifq_p_src ifq_p 100
rifq_n ifq_n_src ifq_n 100
rref_p ref_p_src ref_p 100
rref_n ref_n_src ref_n 100

* 8 MHz logic, 500 ns a bit: det_rst from 62.5 ns to 125 ns, strobe from 437.5 ns
vrst rst_src 0 pulse(0 {vdd} 62.5n 100p 100p 62.5n 500n)
vstrobe strobe_src 0 pulse(0 {vdd} 437.5n 100p 100p 125n 500n)
vtest test_src 0 dc 0
rrst rst_src rst 100
rstrobe strobe_src strobe 100
rtest test_src test_en 100

.control
set num_threads=1

* bisection on the if level in dB against the reference, from -1.5 dB to +1.5 dB.
* each step runs three bits and takes cmp at the ends of the second and third bit, at
* 999.8 ns and 1499.8 ns, on the 0.2 ns grid. every step goes to threshold_steps.txt for
* tools/threshold_post.tcl.
let low = -1.5
let high = 1.5
echo > threshold_steps.txt
foreach step 1 2 3 4 5 6 7 8
  let level = (low + high) / 2
  alterparam if_db = $&level
  reset
  save v(cmp) v(vdd)
  tran 0.2n 1.5u
  linearize v(cmp) v(vdd)
  let second = v(cmp)[4999] gt 0.5 * v(vdd)[4999]
  let third = v(cmp)[7499] gt 0.5 * v(vdd)[7499]
  echo $&level $&second $&third >> threshold_steps.txt
  if third
    let high = level
  else
    let low = level
  end
end
.endc

.end
