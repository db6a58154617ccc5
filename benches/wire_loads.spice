* Wire loads of the core blocks for the benches that run them on the schematic
* Each bench attaches them by hierarchical node name, for example
* XOTAW OUTP OUTN XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires
* The values are the drawn core's, from Magic's extraction of vesal_core: each
* net's capacitance to the supplies, and the capacitance that the extraction
* puts between the plates of each MIM capacitor beside the device itself.
* They were taken before the channel tracks were drawn mirrored. That
* extraction differs from the present one by at most 10 fF on any net
* (OUTP 9 fF more, INP and INN 4 fF more).

.subckt vesal_ota_wires OUTP OUTN O1P O1N TAIL CMC ZP ZN VSS
C1 OUTP VSS 95.8f
C2 OUTN VSS 92.1f
C3 O1P VSS 42.2f
C4 O1N VSS 47.6f
C5 TAIL VSS 192.7f
C6 CMC VSS 52.5f
C7 ZP VSS 23.4f
C8 ZN VSS 21.4f
C9 OUTP OUTN 24.0f
* Miller capacitors' plates
C10 O1N ZP 57.6f
C11 O1P ZN 57.6f
.ends vesal_ota_wires

.subckt vesal_cmfb_wires OUTP OUTN CMC VB RPC RNC RPO RNO VSS
C1 VB VSS 25.5f
C2 RPC VSS 7.2f
C3 RNC VSS 7.8f
C4 RPO VSS 4.1f
C5 RNO VSS 6.2f
* sense and refresh capacitors' plates
C6 OUTP CMC 18.5f
C7 OUTN CMC 19.9f
C8 RPO RPC 13.6f
C9 RNO RNC 13.6f
.ends vesal_cmfb_wires

.subckt vesal_switches_wires XP XN GP GN FP FN KP KN LP LN VSS
C1 XP VSS 25.8f
C2 XN VSS 26.9f
C3 GP VSS 13.6f
C4 GN VSS 12.9f
C5 FP VSS 22.2f
C6 FN VSS 21.8f
C7 KP VSS 15.9f
C8 KN VSS 15.7f
C9 LP VSS 19.8f
C10 LN VSS 19.5f
C11 XP XN 23.7f
C12 GP GN 17.3f
* Cin, Cf and CL plates
C13 GP XP 51.5f
C14 GN XN 51.3f
C15 XP FP 47.2f
C16 XN FN 47.2f
C17 KP LP 47.6f
C18 KN LN 47.4f
.ends vesal_switches_wires
