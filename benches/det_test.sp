detector shift when the test buffer drives a loaded atest pin

.param if_amp=56m ref_amp=56m ref_phase=0 test_level=0
vsup sup 0 dc {vdd}
rsup sup vdd 10

* detector and its comparator load
x1 vdd 0 if_p if_n ifq_p ifq_n ref_p ref_n rst det det_ref test_en atest ib_det detector
x2 vdd 0 det det_ref strobe cmp ib_cmp comparator
vbias bias_sup 0 dc {vdd}
iib_det bias_sup ib_det 10u
iib_cmp bias_sup ib_cmp 10u
catest atest 0 10p
ratest atest 0 1meg
ccmp cmp 0 5f

* tones, 10 MHz, each side behind 100 ohm
vif_p if_p_src 0 dc 1.2 sin(1.2 {if_amp} 10meg 0 0 0)
vif_n if_n_src 0 dc 1.2 sin(1.2 {if_amp} 10meg 0 0 180)
vref_p ref_p_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase})
vref_n ref_n_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase + 180})
rif_p if_p_src if_p 100
rif_n if_n_src if_n 100
* the q output carries the same tone in quadrature
vifq_p ifq_p_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 90)
vifq_n ifq_n_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 270)
rifq_p ifq_p_src ifq_p 100
rifq_n ifq_n_src ifq_n 100
rref_p ref_p_src ref_p 100
rref_n ref_n_src ref_n 100

* logic, 500 ns a bit: reset for the first 125 ns, strobe 312.5 ns after reset falls
vrst rst_src 0 pulse(0 {vdd} 1u 100p 100p 125n 500n)
vstrobe strobe_src 0 pulse(0 {vdd} 1.4375u 100p 100p 125n 500n)
vtest test_src 0 dc {test_level*vdd}
rrst rst_src rst 100
rstrobe strobe_src strobe 100
rtest test_src test_en 100

.control
set num_threads=1

* det at the fourth decision is read by tools/post.tcl
save v(det)
tran 0.2n 3u
wrdata det_test_off.txt v(det)

* slope from the if tone 1 dB higher
alterparam if_amp = 62.833m
reset
save v(det)
tran 0.2n 3u
wrdata det_test_up.txt v(det)

* test buffer on, atest loaded by 10 pF parallel 1 Mohm
alterparam if_amp = 56m
alterparam test_level = 1
reset
save v(det)
tran 0.2n 3u
wrdata det_test_on.txt v(det)
.endc

.end
