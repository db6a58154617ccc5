noise: differential output noise of the held sample, an estimate
* ngspice has no periodic noise analysis, so the total is an estimate from
* three terms: .noise of the hold configuration at the output, .noise of the
* auto-zero configuration at the OTA inputs (frozen on Cin and carried to the
* output by the hold-phase gain), and kT/C of the Cf reset. Both .noise runs
* start at 1 MHz, because the auto-zero removes what lies well below the clock.

.csparam supply={vdd}

* temperature, for kT/C
BTEMP CELSIUS 0 V={temper}
RTEMP CELSIUS 0 1k noisy=0

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2
VEN ENS 0 {vdd}
REN ENS EN 100
XBIAS VDD 0 EN IBOTA IBCMFB VCM VGCM vesal_bias
* The beta multiplier has a second, nearly dead operating point that the
* larger OTA's load can pull it onto at ss, -40 C, so start it near its own.
.nodeset v(xbias.pgate)=0.6 v(xbias.ndrain)=0.8

* hold phase
VP2 P2 0 {vdd}
VP2B P2B 0 0
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP1E P1E 0 0
VP1EB P1EB 0 {vdd}

XOTA VDD 0 EN GPO GNO OUTP OUTN CMC IBOTA vesal_ota
XCMFB VDD 0 OUTP OUTN VCM CMC IBCMFB P1 P1B P2 P2B vesal_cmfb
XSW VDD 0 INP INN GP GN OUTP OUTN VCM VGCM P1 P1B P1E P1EB P2 P2B vesal_switches

* wire loads of the schematic blocks
.include benches/wire_loads.spice
XOTAW OUTP OUTN XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires
XCMFBW OUTP OUTN CMC XCMFB.VB XCMFB.RPC XCMFB.RNC XCMFB.RPO XCMFB.RNO 0 vesal_cmfb_wires
XSWW XSW.XP XSW.XN GP GN XSW.FP XSW.FN XSW.KP XSW.KN XSW.LP XSW.LN 0 vesal_switches_wires

* probe for the gain from a voltage frozen on Cin to the output
VOSP GPO GP DC 0 AC 0
VOSN GNO GN DC 0 AC 0

* ADC load and sampler
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p
VIN BOTP 0 DC 0 AC 0
.include benches/sampler.spice
XSP INP TOPP BOTP 0 VCM 0 bench_sampler
XSN INN TOPN 0 0 VCM 0 bench_sampler

* noiseless DC servos for the capacitor-held nodes
EGS GS 0 value={v(vgcm) + 0.5*(v(outn) - v(outp))}
RGP GS GP 1e9 noisy=0
EGSN GSN 0 value={v(vgcm) - 0.5*(v(outn) - v(outp))}
RGN GSN GN 1e9 noisy=0
ECS CS 0 value={v(xcmfb.vb) + 0.5*(v(outp) + v(outn)) - v(vcm)}
RCS CS CMC 1e9 noisy=0
RXP TOPP VCM 1e9 noisy=0
RXN TOPN VCM 1e9 noisy=0

.control
op
set celsius = $&v(celsius)

* hold: OTA and switch noise at the output
noise v(outp, outn) vin dec 20 1meg 10g
let hold_uv = 1e6*onoise_total
set hold_uv = $&hold_uv
echo "hold_uv = $hold_uv"

* gain from the OTA inputs to the output in the hold phase
alter vosp ac=0.5
alter vosn ac=-0.5
ac lin 1 100k 100k
let az_gain = mag(v(outp) - v(outn))
set az_gain = $&az_gain
echo "az_gain = $az_gain"
alter vosp ac=0
alter vosn ac=0

* auto-zero: noise frozen on Cin
alter vp2 dc=0
alter vp2b dc=$&supply
alter vp1 dc=$&supply
alter vp1b dc=0
alter vp1e dc=$&supply
alter vp1eb dc=0
noise v(gp, gn) vin dec 20 1meg 10g
let az_uv = 1e6*onoise_total*$az_gain
set az_uv = $&az_uv
echo "az_uv = $az_uv"

* Cf reset, both sides
let cf_uv = 1e6*sqrt(2*1.380649e-23*($celsius + 273.15)/1e-12)
echo "cf_uv = $&cf_uv"

let total_uv = sqrt($hold_uv^2 + $az_uv^2 + cf_uv^2)
echo "total_uv = $&total_uv"
.endc
.end
