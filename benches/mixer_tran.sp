mixer_tran lobuf, mixer and if_amp at 2.442 ghz rf, 1.216 ghz lo

vsup vdd 0 {vdd}

* rf as the lna output, 150 ohm tank resistance about vdd
vrf rf_source 0 sin({vdd} 30m 2.442g)
rrf rf_source rf 150

* quadrature lo, 0.4 v emf behind 50 ohm, each phase lagging the last by 90 degrees
vlo0 lo_source0 0 sin(0 0.4 1.216g 0 0 0)
vlo90 lo_source90 0 sin(0 0.4 1.216g 0 0 270)
vlo180 lo_source180 0 sin(0 0.4 1.216g 0 0 180)
vlo270 lo_source270 0 sin(0 0.4 1.216g 0 0 90)
rlo0 lo_source0 lo_in0 50
rlo90 lo_source90 lo_in90 50
rlo180 lo_source180 lo_in180 50
rlo270 lo_source270 lo_in270 50

* bias currents at mid code
imix 0 ib_mix 20u
iif 0 ib_if 20u

x1 vdd 0 lo_in0 lo_in90 lo_in180 lo_in270 lo0 lo90 lo180 lo270 lobuf
x2 vdd 0 rf lo0 lo90 lo180 lo270 mix_p mix_n ib_mix mixer
x3 vdd 0 mix_p mix_n out_p out_n ib_if if_amp

* lo routes from the buffer to the switches
cw_lo0 lo0 0 10f
cw_lo90 lo90 0 10f
cw_lo180 lo180 0 10f
cw_lo270 lo270 0 10f

* if load, with the detector inputs estimated at 1 pf a side
rload out_p out_n 5k
cload out_p out_n 2p
cw_det_p out_p 0 1p
cw_det_n out_n 0 1p

.control
set num_threads=1
save v(vdd) v(rf) v(out_p) v(out_n) v(lo0) v(lo90) v(lo180) v(lo270) i(vsup)
tran 5p 400n 200n 5p
linearize

* 10 mhz if over two periods against the rf tone at the pin. the window must stay
* exactly 200 ns, so that the 2.432 ghz lo kickback on rf falls in another bin.
let if_diff = v(out_p) - v(out_n)
let if_cos = 2*mean(if_diff*cos(2*pi*10e6*time))
let if_sin = 2*mean(if_diff*sin(2*pi*10e6*time))
let rf_cos = 2*mean(v(rf)*cos(2*pi*2.442e9*time))
let rf_sin = 2*mean(v(rf)*sin(2*pi*2.442e9*time))
let mix_conv_db = 10*log10((if_cos^2 + if_sin^2)/(rf_cos^2 + rf_sin^2))

* duty as the time above vdd/2, over a whole number of lo periods (243)
let half = mean(v(vdd))/2
let whole = time lt (time[0] + 243/1.216e9)
let duty = vector(4)
let duty[0] = 100*mean(whole*(v(lo0) gt half))/mean(whole)
let duty[1] = 100*mean(whole*(v(lo90) gt half))/mean(whole)
let duty[2] = 100*mean(whole*(v(lo180) gt half))/mean(whole)
let duty[3] = 100*mean(whole*(v(lo270) gt half))/mean(whole)
let lo_duty_min_pct = vecmin(duty)
let lo_duty_max_pct = vecmax(duty)

let mix_supply_ma = -1000*mean(i(vsup))

echo mix_conv_db = $&mix_conv_db
echo lo_duty_min_pct = $&lo_duty_min_pct
echo lo_duty_max_pct = $&lo_duty_max_pct
echo mix_supply_ma = $&mix_supply_ma
.endc
