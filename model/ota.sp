model ota: open-loop OTA gain, crossover and slew rate
* Two copies as in the ota bench, each with its own bias block. DC servos
* close the differential loop (to 0 V or to the full-scale 0.4 V) and the CM
* loop far below the AC band. Copy A also takes a large differential step for
* the slew rate.

* supply and enables
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2
VEN ENS 0 {vdd}
REN ENS EN 100

.include $ROOT/benches/wire_loads.spice

* mid-scale copy, ADC and feedback network load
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

* AC source, and a +-0.15 V differential step for the slew rate
VAC AC 0 DC 0 AC 1
VSTEP STEP 0 PWL(0 0 10n 0 10.5n -0.15 100n -0.15 100.5n 0.15 200n 0.15 200.5n -0.15)

* gate drive through 100 ohm
EGPA GPAS 0 value={v(vgcma) + 0.5*v(das) + 0.5*v(ac) + 0.5*v(step)}
EGNA GNAS 0 value={v(vgcma) - 0.5*v(das) - 0.5*v(ac) - 0.5*v(step)}
EGPB GPBS 0 value={v(vgcmb) + 0.5*v(dbs) + 0.5*v(ac)}
EGNB GNBS 0 value={v(vgcmb) - 0.5*v(dbs) - 0.5*v(ac)}
RGPA GPAS GPA 100
RGNA GNAS GNA 100
RGPB GPBS GPB 100
RGNB GNBS GNB 100

* CM servos on the load gates
ECA CA 0 value={0.7 + 300*(0.5*(v(opa) + v(ona)) - v(vcma))}
RCA CA CMCA 1G
CCA CMCA 0 1
ECB CB 0 value={0.7 + 300*(0.5*(v(opb) + v(onb)) - v(vcmb))}
RCB CB CMCB 1G
CCB CMCB 0 1

.control
set num_threads=1
op
let out_fs_mv = 1000*(v(opb) - v(onb))
echo "out_fs_mv = $&out_fs_mv"

ac dec 20 10 10g
let open_mid = v(opa) - v(ona)
let open_fs = v(opb) - v(onb)
wrdata ota_ac.txt open_mid open_fs

tran 0.05n 300n
let vd = v(opa) - v(ona)
wrdata ota_tran.txt vd
echo "ota_done = 1"
.endc
.end
