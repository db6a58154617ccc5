ota: open-loop differential gain at mid-scale and at full-scale output
* Two copies, each with its own bias block. DC servos close the differential
* loop (to 0 V or to the full-scale 0.4 V) and the CM loop far below the AC band.

* supply and enables
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2
VEN ENS 0 {vdd}
REN ENS EN 100

* wire loads of the schematic OTA
.include benches/wire_loads.spice

* mid-scale copy
XBA VDD 0 EN IBA NCA1 VCMA VGCMA vesal_bias
XA VDD 0 EN GPA GNA OPA ONA CMCA IBA vesal_ota
XAW OPA ONA XA.O1P XA.O1N XA.TAIL CMCA XA.ZP XA.ZN 0 vesal_ota_wires
RNCA1 NCA1 VDD 50k
CLA1 OPA 0 1.3p
CLA2 ONA 0 1.3p

* full-scale copy
XBB VDD 0 EN IBB NCB1 VCMB VGCMB vesal_bias
XB VDD 0 EN GPB GNB OPB ONB CMCB IBB vesal_ota
XBW OPB ONB XB.O1P XB.O1N XB.TAIL CMCB XB.ZP XB.ZN 0 vesal_ota_wires
RNCB1 NCB1 VDD 50k
CLB1 OPB 0 1.3p
CLB2 ONB 0 1.3p

* differential servos, open above a millihertz
EDA DA 0 value={v(ona) - v(opa)}
RDA DA DAS 1G
CDA DAS 0 1
EDB DB 0 value={v(onb) - v(opb) + 0.4}
RDB DB DBS 1G
CDB DBS 0 1
VAC AC 0 DC 0 AC 1
EGPA GPA 0 value={v(vgcma) + 0.5*v(das) + 0.5*v(ac)}
EGNA GNA 0 value={v(vgcma) - 0.5*v(das) - 0.5*v(ac)}
EGPB GPB 0 value={v(vgcmb) + 0.5*v(dbs) + 0.5*v(ac)}
EGNB GNB 0 value={v(vgcmb) - 0.5*v(dbs) - 0.5*v(ac)}

* CM servos on the load gates
ECA CA 0 value={0.7 + 300*(0.5*(v(opa) + v(ona)) - v(vcma))}
RCA CA CMCA 1G
CCA CMCA 0 1
ECB CB 0 value={0.7 + 300*(0.5*(v(opb) + v(onb)) - v(vcmb))}
RCB CB CMCB 1G
CCB CMCB 0 1

.control
op
let out_fs_mv = 1000*(v(opb) - v(onb))
echo "out_fs_mv = $&out_fs_mv"
ac dec 20 10 10g
let ga = vdb(opa, ona)
let gb = vdb(opb, onb)
let pa = 180/pi*cph(v(opa) - v(ona))
meas ac gain_db find ga at=10
meas ac gain_fs_db find gb at=10
meas ac ugf when ga=0
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
