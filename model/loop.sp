model loop: hold and auto-zero loop gains and the noise terms
* The core is wired from its blocks so that the loop can be broken at the
* OTA outputs (Middlebrook's double injection, in antiphase for the
* differential loop) and probed at the OTA inputs. The noise terms follow the
* noise bench: .noise of the hold configuration at the output, .noise of the
* auto-zero configuration at the OTA inputs, and the gain that carries a
* voltage frozen on Cin to the output.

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

XOTA VDD 0 EN GPO GNO OP ON CMC IBOTA vesal_ota
XCMFB VDD 0 OUTP OUTN VCM CMC IBCMFB P1 P1B P2 P2B vesal_cmfb
XSW VDD 0 INP INN GP GN OUTP OUTN VCM VGCM P1 P1B P1E P1EB P2 P2B vesal_switches

* wire loads of the schematic blocks
.include $ROOT/benches/wire_loads.spice
XOTAW OP ON XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires
XCMFBW OUTP OUTN CMC XCMFB.VB XCMFB.RPC XCMFB.RNC XCMFB.RPO XCMFB.RNO 0 vesal_cmfb_wires
XSWW XSW.XP XSW.XN GP GN XSW.FP XSW.FN XSW.KP XSW.KN XSW.LP XSW.LN 0 vesal_switches_wires

* loop breaks at the outputs
VZP OUTP OP DC 0 AC 0
VZN OUTN ON DC 0 AC 0
IZP 0 OUTP DC 0 AC 0
IZN 0 OUTN DC 0 AC 0

* probes for the gain from a voltage frozen on Cin to the output
VOSP GPO GP DC 0 AC 0
VOSN GNO GN DC 0 AC 0

* ADC load and sampler, bottom plates at rest
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p
VIN BOTP 0 DC 0 AC 0
.include $ROOT/benches/sampler.spice
XSP INP TOPP BOTP 0 VCM 0 bench_sampler
XSN INN TOPN 0 0 VCM 0 bench_sampler

* noiseless DC servos for the nodes that only capacitors hold, open above a
* few kilohertz
EGS GS 0 value={v(vgcm) + 0.5*(v(outn) - v(outp))}
RGP GS GP 1e9 noisy=0
EGSN GSN 0 value={v(vgcm) - 0.5*(v(outn) - v(outp))}
RGN GSN GN 1e9 noisy=0
ECS CS 0 value={v(xcmfb.vb) + 0.5*(v(outp) + v(outn)) - v(vcm)}
RCS CS CMC 1e9 noisy=0
RXP TOPP VCM 1e9 noisy=0
RXN TOPN VCM 1e9 noisy=0

.control
set num_threads=1

* hold, differential loop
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
let ti = iz/(1 - iz)
let loop_hold = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_hold.txt loop_hold
alter izp ac=0
alter izn ac=0

* hold, output noise
noise v(outp, outn) vin dec 20 1meg 10g
let hold_uv = 1e6*onoise_total
echo "hold_uv = $&hold_uv"

* gain from the OTA inputs to the output in the hold phase
alter vosp ac=0.5
alter vosn ac=-0.5
ac lin 1 100k 100k
let az_gain = mag(v(outp) - v(outn))
echo "az_gain = $&az_gain"
alter vosp ac=0
alter vosn ac=0

* auto-zero configuration
alter vp2 dc=0
alter vp2b dc=$&supply
alter vp1 dc=$&supply
alter vp1b dc=0
alter vp1e dc=$&supply
alter vp1eb dc=0

* auto-zero, differential loop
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
let ti = iz/(1 - iz)
let loop_az = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_az.txt loop_az
alter izp ac=0
alter izn ac=0

* auto-zero, noise frozen on Cin
noise v(gp, gn) vin dec 20 1meg 10g
let az_input_uv = 1e6*onoise_total
echo "az_input_uv = $&az_input_uv"
echo "loop_done = 1"
.endc
.end
