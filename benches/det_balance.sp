detector balance between equal tones on the if and reference inputs

.param if_amp=56m ref_amp=56m ref_phase=0 cm_step=0 before=0
vsup sup 0 dc {vdd}
rsup sup vdd 10

* detector and its comparator load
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
* if tone 'before' dB off its final level until the last code change (2.4375 us)
bif_p if_p_src 0 v = 1.21 + {if_amp} * (1 + ({before_gain} - 1) * (1 - u(time - 2.4375e-6))) * sin(6.283185307e7 * time)
bif_n if_n_src 0 v = 1.19 - {if_amp} * (1 + ({before_gain} - 1) * (1 - u(time - 2.4375e-6))) * sin(6.283185307e7 * time)
.param before_gain={pwr(10, before / 20)}
vref_p ref_p_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase})
vref_n ref_n_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase + 180})
rif_p if_step_p if_p 100
rif_n if_step_n if_n 100
* the q output carries the same tone in quadrature
vifq_p ifq_p_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 90)
vifq_n ifq_n_src 0 dc 1.2 sin(1.2 56m 10meg 0 0 270)
rifq_p ifq_p_src ifq_p 100
rifq_n ifq_n_src ifq_n 100
rref_p ref_p_src ref_p 100
rref_n ref_n_src ref_n 100

* common-mode step of a code change on both if sides, 62.5 ns before the last reset
* 10 mV is about ten times what the if stage's keeper leaves for the four units of the bit-2
* trial
vstep_p if_step_p if_p_src pwl(0 0 2.4375u 0 2.4425u {cm_step})
vstep_n if_step_n if_n_src pwl(0 0 2.4375u 0 2.4425u {cm_step})

* logic as sar_trim drives it, 500 ns a bit: a code change at 0.9375 us and every 500 ns,
* det_rst 62.5 ns later for 62.5 ns, strobe 437.5 ns after the code change
vrst rst_src 0 pulse(0 {vdd} 1u 100p 100p 62.5n 500n)
vstrobe strobe_src 0 pulse(0 {vdd} 1.375u 100p 100p 125n 500n)
vtest test_src 0 dc 0
rrst rst_src rst 100
rstrobe strobe_src strobe 100
rtest test_src test_en 100

* the post script reads det - det_ref 1 ns before the fourth strobe (2.875 us), so the
* latch's own kick on det does not enter the reading
.control
set num_threads=1
save v(det) v(det_ref)

* equal tones
tran 0.2n 2.9u
wrdata det_equal.txt v(det) v(det_ref)

* if tone 1 dB higher, for the slope
alterparam if_amp = 62.833m
reset
tran 0.2n 2.9u
wrdata det_high.txt v(det) v(det_ref)

* common-mode steps up and down before the last reset
alterparam if_amp = 56m
alterparam cm_step = 10m
reset
tran 0.2n 2.9u
wrdata det_step_up.txt v(det) v(det_ref)
alterparam cm_step = -10m
reset
tran 0.2n 2.9u
wrdata det_step_down.txt v(det) v(det_ref)

* previous bits 1 dB low, then 1 dB high
alterparam cm_step = 0
alterparam before = -1
reset
tran 0.2n 2.9u
wrdata det_from_low.txt v(det) v(det_ref)
alterparam before = 1
reset
tran 0.2n 2.9u
wrdata det_from_high.txt v(det) v(det_ref)

* reference tone in quadrature, so the two 20 MHz ripples are in opposite phase at the
* decision. only reported, because the if phase is arbitrary in use.
alterparam before = 0
alterparam ref_phase = 90
reset
tran 0.2n 2.9u
wrdata det_quadrature.txt v(det) v(det_ref)
.endc

.end
