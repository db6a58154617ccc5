* bench_sampler: one side of the charge-sharing sampler, a bench fixture
.subckt bench_sampler PIN TOP BOTTOM RESET LEVEL VSS
* 0.5 pF as two drawn units of Cf, so the gain is a ratio of like units
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XC2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* Magic's extraction puts 11.37 fF between the plates of every drawn 11 um
* unit beside the capacitor itself, Cf's units included. The fixture's units
* carry the same, so that the extracted core still sees like units.
CPLATES TOP BOTTOM 22.73f
XMR TOP RESET LEVEL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR TOP PIN VSS sky130_fd_pr__res_high_po W=1 L=1.9
.ends bench_sampler
