loop: differential and common-mode loop gain in the hold configuration
* The core is wired from its blocks here so that the loop can be broken at
* the OTA outputs. Middlebrook's double injection: a series voltage source
* and a shunt current source at each output, in phase for the common-mode
* loop and in antiphase for the differential one.

.csparam supply={vdd}

* supply and bias
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2
VEN ENS 0 {vdd}
REN ENS EN 100
XBIAS VDD 0 EN IBOTA IBCMFB VCM VGCM vesal_bias
* The beta multiplier has a second, nearly dead operating point that the
* larger OTA's load can pull it onto at ss, -40 C, so start it near its own.
.nodeset v(xbias.pgate)=0.6 v(xbias.ndrain)=0.8

* hold phase: P2 on, P1 and P1E off
VP2 P2 0 {vdd}
VP2B P2B 0 0
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1E P1E 0 0
VP1EB P1EB 0 {vdd}

XOTA VDD 0 EN GP GN OP ON CMC IBOTA vesal_ota
XCMFB VDD 0 OUTP OUTN VCM CMC IBCMFB P1 P1B P2 P2B vesal_cmfb
XSW VDD 0 INP INN GP GN OUTP OUTN VCM VGCM P1 P1B P1E P1EB P2 P2B vesal_switches

* wire loads of the schematic blocks
.include benches/wire_loads.spice
XOTAW OP ON XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires
XCMFBW OUTP OUTN CMC XCMFB.VB XCMFB.RPC XCMFB.RNC XCMFB.RPO XCMFB.RNO 0 vesal_cmfb_wires
XSWW XSW.XP XSW.XN GP GN XSW.FP XSW.FN XSW.KP XSW.KN XSW.LP XSW.LN 0 vesal_switches_wires

* small current step into the first stage's replica reference
ISTEP 0 XOTA.VREF1 DC 0 PWL(0 0 100n 0 101n 1u)

* loop breaks
VZP OUTP OP DC 0 AC 0
VZN OUTN ON DC 0 AC 0
IZP 0 OUTP DC 0 AC 0
IZN 0 OUTN DC 0 AC 0

* ADC load and sampler, bottom plates at rest
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p
.include benches/sampler.spice
XSP INP TOPP 0 0 VCM 0 bench_sampler
XSN INN TOPN 0 0 VCM 0 bench_sampler

* DC servos for the nodes that only capacitors hold in the hold phase,
* open above a few kilohertz. At 1 Gohm they still outweigh gmin.
EGS GS 0 value={v(vgcm) + 0.5*(v(outn) - v(outp))}
RGP GS GP 1e9
EGSN GSN 0 value={v(vgcm) - 0.5*(v(outn) - v(outp))}
RGN GSN GN 1e9
ECS CS 0 value={v(xcmfb.vb) + 0.5*(v(outp) + v(outn)) - v(vcm)}
RCS CS CMC 1e9
RXP TOPP VCM 1e9
RXN TOPN VCM 1e9

.control
op
let cm_out_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
let stage1_cm_mv = 1000*(0.5*(v(xota.o1p) + v(xota.o1n)) - v(xota.vref1))
echo "cm_out_mv = $&cm_out_mv"
echo "stage1_cm_mv = $&stage1_cm_mv"

* first stage's CM loop: its output CM follows a step of VREF1
tran 0.1n 600n
let resp = 0.5*(v(xota.o1p) + v(xota.o1n))
set stepplot = $curplot

* differential loop
alter vzp ac=1
alter vzn ac=-1
ac dec 40 100k 2g
let tv = -v(op)/v(outp)
set vplot = $curplot
alter vzp ac=0
alter vzn ac=0
alter izp ac=1
alter izn ac=-1
ac dec 40 100k 2g
let tv = {$vplot}.tv
let iz = i(vzp)
set dmplot = $curplot
alter izp ac=0
alter izn ac=0

* common-mode loop
alter vzp ac=1
alter vzn ac=1
ac dec 40 100k 2g
let tv = -v(op)/v(outp)
set vplot = $curplot
alter vzp ac=0
alter vzn ac=0
alter izp ac=1
alter izn ac=1
ac dec 40 100k 2g
let tv = {$vplot}.tv
let iz = i(vzp)
set cmplot = $curplot
alter izp ac=0
alter izn ac=0

* auto-zero configuration
alter vp2 dc=0
alter vp2b dc=$&supply
alter vp1 dc=$&supply
alter vp1b dc=0
alter vp1e dc=$&supply
alter vp1eb dc=0

* differential loop
alter vzp ac=1
alter vzn ac=-1
ac dec 40 100k 2g
let tv = -v(op)/v(outp)
set vplot = $curplot
alter vzp ac=0
alter vzn ac=0
alter izp ac=1
alter izn ac=-1
ac dec 40 100k 2g
let tv = {$vplot}.tv
let iz = i(vzp)
set az_dmplot = $curplot
alter izp ac=0
alter izn ac=0

* common-mode loop
alter vzp ac=1
alter vzn ac=1
ac dec 40 100k 2g
let tv = -v(op)/v(outp)
set vplot = $curplot
alter vzp ac=0
alter vzn ac=0
alter izp ac=1
alter izn ac=1
ac dec 40 100k 2g
let tv = {$vplot}.tv
let iz = i(vzp)
set az_cmplot = $curplot
alter izp ac=0
alter izn ac=0

* margins, once every run is done
setplot $dmplot
set loop = dm
source scripts/loopgain.ctl
wrdata loop_dm.txt t_db t_ph
setplot $cmplot
set loop = cm
source scripts/loopgain.ctl
setplot $az_dmplot
set loop = az_dm
source scripts/loopgain.ctl
setplot $az_cmplot
set loop = az_cm
source scripts/loopgain.ctl
setplot $stepplot
let tstep = 100n
let tend = 600n
set step = stage1
source scripts/step.ctl
.endc
.end
