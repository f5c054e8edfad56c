* switched-gm sub-harmonic mixer, i and q halves on one bias replica
.subckt mixer vdd vss rf lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 mix_ip mix_in mix_qp mix_qn ib

* bias input, turned round so that ib stays below 0.9 v
xmi ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ long for matching, 0.8 v at slow_cold
xmn pb ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches xmi
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long for matching, wide enough to keep xmn in saturation at slow_cold
xmp2 rep pb vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ 12 units of xmp1, 0.6 v of compliance at slow_cold

* gate bias replica
* the lo start pulls channel charge out of vb and the rf gates, and the replica must
* recharge them within tens of ns, so it is 12 fingers at 240 ua rather than one
xmr rep rep nr1 vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.25 nf=12 ad=1.218 as=1.421 pd=11.88 ps=13.86 $ 12 fingers of the rf device, 30 fingers then carry 0.6 ma
xsr1 nr1 vdd nr2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.25 nf=6 ad=0.7308 as=0.9744 pd=6.78 ps=9.04 $ copies a conducting switch path, sets 0.6 ma in the rf devices; 0.42 um fingers short their straps
xsr2 nr2 vdd vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.25 nf=6 ad=0.7308 as=0.9744 pd=6.78 ps=9.04 $ matches xsr1
xrb rep vb vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, with xcb keeps switching kicks off the replica and lets vb follow a trim step inside a search bit
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, ac ground for the bias devices of both halves

* i half
xcci rf gi sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 17x the two gates
xrgi vb gi vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 13 kohm, 15 ns with xcci and far above its 65 ohm
xmai mix_in gi sai vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ l=0.25 for 10 kohm ro, gm 4.4 ms at 0.6 ma
xmab mix_ip vb sai vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmbi mix_ip gi sbi vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmbb mix_in vb sbi vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai

* i switches, pair a on (0, 90) and (180, 270), pair b on (90, 180) and (270, 0)
xsa1 sai lo0 nai1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 50 ohm, 60 mv at 1.2 ma
xsa2 nai1 lo90 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsa3 sai lo180 nai2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsa4 nai2 lo270 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb1 sbi lo90 nbi1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb2 nbi1 lo180 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb3 sbi lo270 nbi2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb4 nbi2 lo0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1

* i loads and if filter
xrlip vdd mix_ip vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ 800 ohm gives 5 db with the device ro
xrlin vdd mix_in vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ matches xrlip
xcfip1 mix_ip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ two halves of 2 pf, pole near 100 mhz; the generator draws at most 30 um a side
xcfip2 mix_ip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
xcfin1 mix_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
xcfin2 mix_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1

* q half, the i half with every phase 45 degrees later
xccq rf gq sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xcci
xrgq vb gq vss sky130_fd_pr__res_high_po w=0.35 l=12 $ matches xrgi
xmaq mix_qn gq saq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmabq mix_qp vb saq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmbq mix_qp gq sbq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmbbq mix_qn vb sbq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai

* q switches, pair a on (45, 135) and (225, 315), pair b on (135, 225) and (315, 45)
xsqa1 saq lo45 naq1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqa2 naq1 lo135 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqa3 saq lo225 naq2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqa4 naq2 lo315 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqb1 sbq lo135 nbq1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqb2 nbq1 lo225 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqb3 sbq lo315 nbq2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsqb4 nbq2 lo45 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1

* q loads and if filter
xrlqp vdd mix_qp vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ matches xrlip
xrlqn vdd mix_qn vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ matches xrlip
xcfqp1 mix_qp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
xcfqp2 mix_qp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
xcfqn1 mix_qn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
xcfqn2 mix_qn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfip1
.ends mixer
