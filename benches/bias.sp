VESAL bias block, power-down release and dead-state start

* supply and enable
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source enable 200

xdut vdd 0 enable ibota ibcmfb vcm vgcm vesal_bias

* core loads as transistors
* Each bias input is loaded as the drawn core loads it: its diode, every gate
* that the OTA or the CMFB hangs on that node, and the OTA's power-down
* pull-up. The gate copies sit at Vds = 0, where their gates are largest. The
* loads have a supply of their own, so that vsupply measures the bias block
* alone.
vload_supply vdd_load 0 {vdd}
vibota ibota_load ibota 0
xota_diode ibota_load ibota_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xota_gates vdd_load ibota_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=1 m=28 ad=4.35 as=4.35 pd=30.58 ps=30.58
xota_pullup ibota_load enable vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vibcmfb ibcmfb_load ibcmfb 0
xcmfb_diode ibcmfb_load ibcmfb_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcmfb_gates vdd_load ibcmfb_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=15 l=1 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* switch-network stand-in
* A 1 pF capacitor is switched onto each reference at 10 MHz. It charges after release and
* then takes only the switch's injected charge each cycle. We leave out a DC load because
* the switch network's charges on VCM and VGCM are mostly differential and cancel.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clock 200
xvcm_switch vcm clock vcm_load 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvcm_load vcm_load 0 1p
xvgcm_switch vgcm clock vgcm_load 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvgcm_load vgcm_load 0 1p

* dead-state copy, with diode loads in place of the core
* This copy is enabled from the start, and .ic holds its reference and its kick node dead
* in the initial operating point. Only the start-up circuit can bring it up.
vsupply2 vdd2_source 0 {vdd}
rsupply2 vdd2_source vdd2 0.5
renable2 vdd2 enable2 200
xdead vdd2 0 enable2 ibota2 ibcmfb2 vcm2 vgcm2 vesal_bias
vibota2 ibota2_load ibota2 0
xibota2_load ibota2_load ibota2_load vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cibota2 ibota2 0 50f
xibcmfb2_load ibcmfb2 ibcmfb2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cibcmfb2 ibcmfb2 0 50f
.ic v(xdead.pgate)={vdd} v(xdead.ndrain)=0 v(xdead.ngate)=0 v(xdead.degen)=0
+ v(xdead.mirror)=0 v(xdead.cascode)=0 v(xdead.kick)=0

.control
tran 0.5n 4u

* Measure results go to /dev/null, so the log holds only the figures printed below.

* release and final values
let half = v(vdd_source)[0]/2
meas tran release when v(enable)=$&half rise=1 > /dev/null
meas tran ibota_final avg i(vibota) from=3u to=4u > /dev/null
meas tran ibcmfb_final avg i(vibcmfb) from=3u to=4u > /dev/null
meas tran vcm_final avg v(vcm) from=3u to=4u > /dev/null
meas tran vgcm_final avg v(vgcm) from=3u to=4u > /dev/null
meas tran pd_final avg i(vsupply) from=0.5u to=0.95u > /dev/null
meas tran supply_final avg i(vsupply) from=3u to=4u > /dev/null
meas tran dead_final avg i(vibota2) from=3u to=4u > /dev/null

* ladder within 1%
let vcm_low = 0.99*vcm_final
meas tran vcm_reach when v(vcm)=$&vcm_low rise=1 from=$&release > /dev/null

let ibota_ua = ibota_final*1e6
let ibcmfb_ua = ibcmfb_final*1e6
let vcm_v = vcm_final
let vgcm_v = vgcm_final
let pd_current_ua = -pd_final*1e6
let supply_ua = -supply_final*1e6
let ladder_us = (vcm_reach - release)*1e6
print ibota_ua ibcmfb_ua vcm_v vgcm_v pd_current_ua supply_ua ladder_us

* start-up to 90% of the final current
* A reference that stays dead prints no start-up figure, and the row fails.
if ibota_final > 1e-6
  let ninety = 0.9*ibota_final
  meas tran reach when i(vibota)=$&ninety rise=1 from=$&release > /dev/null
  let startup_us = (reach - release)*1e6
  print startup_us
end
if dead_final > 1e-6
  let dead_ninety = 0.9*dead_final
  meas tran dead_reach when i(vibota2)=$&dead_ninety rise=1 > /dev/null
  let dead_start_us = dead_reach*1e6
  print dead_start_us
end
.endc

.end
