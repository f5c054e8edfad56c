lna input match and noise on the core with its coils, lo static
.include $ROOT/cells/veesub.sp
vvdd vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf_in 50

* lo inputs held at their bias, if load, reference tone off
rlo0 lo_in0 0 50
rlo45 lo_in45 0 50
rlo90 lo_in90 0 50
rlo135 lo_in135 0 50
rlo180 lo_in180 0 50
rlo225 lo_in225 0 50
rlo270 lo_in270 0 50
rlo315 lo_in315 0 50
rload if_p if_n 5k
cload if_p if_n 2p
rloadq ifq_p ifq_n 5k
cloadq ifq_p ifq_n 2p
rrefp cal_refp 0 50
rrefn cal_refn 0 50
ratest atest 0 1meg
catest atest 0 10p

* logic pins at mid code, detector idle
vhg mode 0 {vdd}
rhg mode hg 1k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst det_rst 0 0
vstrobe strobe 0 0
vtest test_en 0 0

xdut vdd 0 rf_in lo_in0 lo_in45 lo_in90 lo_in135 lo_in180 lo_in225 lo_in270 lo_in315 hg
+ trim0 trim1 trim2 trim3 det_rst strobe cal_refp cal_refn test_en if_p if_n ifq_p ifq_n cmp atest veesub

.control
set num_threads=1

* the noise analysis runs first so that its spectrum lands in plot noise1
noise v(xdut.lna_out) vsrc lin 13 2.412g 2.484g
setplot noise1
wrdata lna_inoise_hg.txt inoise_spectrum

ac lin 13 2.412g 2.484g
let zin = v(rf_in)/(-i(vsrc))
wrdata lna_zin_hg.txt zin

alter vhg dc=0
ac lin 13 2.412g 2.484g
let zin = v(rf_in)/(-i(vsrc))
wrdata lna_zin_lg.txt zin
.endc
.end
