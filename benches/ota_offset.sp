ota_offset: input-referred offset of the OTA before auto-zero
* A DC servo closes the differential loop, so the inputs settle at minus the
* offset. The CM servo stands in for the CMFB.

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2
VEN ENS 0 {vdd}
REN ENS EN 100

* wire loads of the schematic OTA
.include benches/wire_loads.spice

XBIAS VDD 0 EN IB NC VCM VGCM vesal_bias
XOTA VDD 0 EN GP GN OUTP OUTN CMC IB vesal_ota
XOTAW OUTP OUTN XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires
RNC NC VDD 50k
CLP OUTP 0 1.3p
CLN OUTN 0 1.3p

* servos
EGP GP 0 value={v(vgcm) + 0.5*(v(outn) - v(outp))}
EGN GN 0 value={v(vgcm) - 0.5*(v(outn) - v(outp))}
ECM CA 0 value={0.7 + 300*(0.5*(v(outp) + v(outn)) - v(vcm))}
RCM CA CMC 1G
CCM CMC 0 1

.control
op
let vos_mv = 1000*(v(gn) - v(gp))
echo "vos_mv = $&vos_mv"
.endc
.end
