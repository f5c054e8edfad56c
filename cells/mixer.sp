* switched-gm sub-harmonic mixer with dummy q-mixer input
.subckt mixer vdd vss rf lo0 lo90 lo180 lo270 mix_p mix_n ib

* bias input, turned round so that ib stays below 0.9 v
xmi ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide diode, 0.8 v at slow_cold
xmn pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmi
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide for low source-gate drop
xmp2 rep pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmp1, 0.6 v of compliance at slow_cold

* gate bias replica
xmr rep rep nr1 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ one finger of the rf device, 30 fingers then carry 0.6 ma
xsr1 nr1 vdd nr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies a conducting switch path, l=0.24 sets 0.6 ma in the rf devices
xsr2 nr2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsr1
xrb rep vb vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, with xcb keeps switching kicks off the replica and lets vb follow a trim step inside a search bit
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, ac ground for the bias devices

* i mixer rf coupling
xcci rf gi sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 17x the two gates
xrgi vb gi vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, far above the 65 ohm coupling reactance

* pair a, rf device to mix_n
xmai mix_n gi sa vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ l=0.25 for 10 kohm ro, gm 4.4 ms at 0.6 ma
xmab mix_p vb sa vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai

* pair b, rf device to mix_p
xmbi mix_p gi sb vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmbb mix_n vb sb vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai

* lo switches, each phase drives one upper and one lower switch
xsa1 sa lo0 na1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 50 ohm, 60 mv at 1.2 ma
xsa2 na1 lo90 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsa3 sa lo180 na2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsa4 na2 lo270 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb1 sb lo90 nb1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb2 nb1 lo180 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb3 sb lo270 nb2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1
xsb4 nb2 lo0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xsa1

* loads and if filter
xrlp vdd mix_p vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ 800 ohm gives 5 db with the device ro
xrln vdd mix_n vss sky130_fd_pr__res_high_po w=2.85 l=5.75 $ matches xrlp
xcfp1 mix_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ two halves of 2 pf, pole near 100 mhz; the generator draws at most 30 um a side
xcfp2 mix_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfp1
xcfn1 mix_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfp1
xcfn2 mix_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ matches xcfp1

* dummy q input, always on
xccq rf gq sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xcci
xrgq vb gq vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xrgi
xmqa vdd gq sq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmai
xmqb vdd gq sq vss sky130_fd_pr__nfet_01v8 w=21 l=0.25 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ matches xmbi
xsq1 sq vdd nq vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24 $ one path for both devices as in a conducting i pair, 1 um narrower for the higher drain voltage
xsq2 nq vdd vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24 $ matches xsq1
.ends mixer
