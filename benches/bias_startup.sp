bias start-up from supply ramps of 100 ns and 100 us

* supplies, each behind 10 ohm
vsup_ref sup_ref 0 dc {vdd}
vsup_fast sup_fast 0 pwl(0 0 0.1u 0 0.2u {vdd})
vsup_slow sup_slow 0 pwl(0 0 0.1u 0 100.1u {vdd})
rsup_ref sup_ref vdd_ref 10
rsup_fast sup_fast vdd_fast 10
rsup_slow sup_slow vdd_slow 10

* reference copy held in the conducting state
xref vdd_ref 0 lo_ref lo_ref lo_ref hi_ref lna_ref mix_ref if_ref comp_ref ifq_ref compq_ref det_ref cmp_ref bias
.nodeset v(xref.vn)=0.75 v(xref.xcore.vp)={vdd-0.9}
rlo_ref lo_ref 0 1k
rhi_ref hi_ref vdd_ref 1k
varef lna_ref lnad_ref 0
xlna_ref lnad_ref lnad_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmix_ref mix_ref mix_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif_ref if_ref if_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp_ref comp_ref comp_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq_ref ifq_ref ifq_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq_ref compq_ref compq_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet_ref det_ref det_ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp_ref cmp_ref cmp_ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fast ramp copy
xfast vdd_fast 0 lo_fast lo_fast lo_fast hi_fast lna_fast mix_fast if_fast comp_fast ifq_fast compq_fast det_fast cmp_fast bias
rlo_fast lo_fast 0 1k
rhi_fast hi_fast vdd_fast 1k
vafast lna_fast lnad_fast 0
xlna_fast lnad_fast lnad_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmix_fast mix_fast mix_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif_fast if_fast if_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp_fast comp_fast comp_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq_fast ifq_fast ifq_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq_fast compq_fast compq_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet_fast det_fast det_fast 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp_fast cmp_fast cmp_fast 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* slow ramp copy
xslow vdd_slow 0 lo_slow lo_slow lo_slow hi_slow lna_slow mix_slow if_slow comp_slow ifq_slow compq_slow det_slow cmp_slow bias
rlo_slow lo_slow 0 1k
rhi_slow hi_slow vdd_slow 1k
vaslow lna_slow lnad_slow 0
xlna_slow lnad_slow lnad_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmix_slow mix_slow mix_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xif_slow if_slow if_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp_slow comp_slow comp_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xifq_slow ifq_slow ifq_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompq_slow compq_slow compq_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdet_slow det_slow det_slow 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp_slow cmp_slow cmp_slow 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gear integration, because trapezoidal integration leaves the ammeter currents drifting
* by several percent for tens of microseconds at -40 C while the devices have settled.
.options method=gear

.control
set num_threads=1
save i(varef) i(vafast) i(vaslow) i(vsup_ref)
tran 2n 130u 0 20n

* settling against the held copy is worked out by tools/post.tcl
wrdata bias_startup.txt i(varef) i(vafast) i(vaslow)
.endc

.end
