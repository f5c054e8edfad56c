detector balance between equal tones on the if and reference inputs

.param if_amp=56m ref_amp=56m ref_phase=0
vsup sup 0 dc {vdd}
rsup sup vdd 10

* detector and its comparator load
x1 vdd 0 if_p if_n ref_p ref_n rst det det_ref test_en atest ib_det detector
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
vif_p if_p_src 0 dc 1.21 ac 1 sin(1.21 {if_amp} 10meg 0 0 0)
vif_n if_n_src 0 dc 1.19 ac 1 180 sin(1.19 {if_amp} 10meg 0 0 180)
vref_p ref_p_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase})
vref_n ref_n_src 0 dc 0.9 sin(0.9 {ref_amp} 10meg 0 0 {ref_phase + 180})
rif_p if_p_src if_p 100
rif_n if_n_src if_n 100
rref_p ref_p_src ref_p 100
rref_n ref_n_src ref_n 100

* logic, 500 ns a bit: reset for the first 125 ns, strobe 312.5 ns after reset falls
vrst rst_src 0 pulse(0 {vdd} 1u 100p 100p 125n 500n)
vstrobe strobe_src 0 pulse(0 {vdd} 1.4375u 100p 100p 125n 500n)
vtest test_src 0 dc 0
rrst rst_src rst 100
rstrobe strobe_src strobe 100
rtest test_src test_en 100

.control
set num_threads=1

* if input load at 10 MHz
op
ac lin 1 10meg 10meg
let zin = v(if_p) / ((v(if_p_src) - v(if_p)) / 100)
let rin = 1 / real(1 / zin)
let cin = imag(1 / zin) / (2 * pi * 10meg)
echo if_p load at 10 MHz: $&rin ohm parallel $&cin F

* the fourth decision (2.9375 us) is read 1 ns before the strobe edge, so the latch's own
* kick on det does not enter the reading. the waveform is put on a 0.2 ns grid and read at
* that index, because meas would print its own result as a figure.
set sample = 14682
save v(det) v(det_ref) i(vsup)
tran 0.2n 3u
linearize v(det) v(det_ref) i(vsup)
let det_supply_ua = -1e6 * mean(i(vsup)[12500,14999])
let det_level = v(det)[$sample]
let ref_level = v(det_ref)[$sample]
let diff_equal = det_level - ref_level
echo det $&det_level V, det_ref $&ref_level V, detector supply $&det_supply_ua uA
set diff_equal = "$&diff_equal"

* slope from the if tone 1 dB higher
alterparam if_amp = 62.833m
reset
save v(det) v(det_ref)
tran 0.2n 3u
linearize v(det) v(det_ref)
let slope = v(det)[$sample] - v(det_ref)[$sample] - $diff_equal
let slope_mv = 1000 * slope
echo slope $&slope_mv mV/dB at 56 mV

set slope = "$&slope"

if $slope < 0.1m
  echo error: detector slope too small to convert
else
  let det_balance_db = $diff_equal / $slope
  echo det_balance_db = $&det_balance_db
end

* reference tone in quadrature, so the two 20 MHz ripples are in opposite phase at the
* decision. this is only reported, because the if phase is arbitrary in use.
alterparam if_amp = 56m
alterparam ref_phase = 90
reset
save v(det) v(det_ref)
tran 0.2n 3u
linearize v(det) v(det_ref)
let quadrature_db = (v(det)[$sample] - v(det_ref)[$sample] - $diff_equal) / $slope
echo reference in quadrature moves the balance by $&quadrature_db dB
.endc

.end
