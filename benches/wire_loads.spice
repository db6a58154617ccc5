* Wire loads of the core blocks for the benches that run them on the schematic
* Each bench attaches them by hierarchical node name, for example
* XOTAW OUTP OUTN XOTA.O1P XOTA.O1N XOTA.TAIL CMC 0 vesal_ota_wires

.subckt vesal_ota_wires OUTP OUTN O1P O1N TAIL CMC VSS
C1 OUTP VSS 10f
C2 OUTN VSS 10f
C3 O1P VSS 5f
C4 O1N VSS 5f
C5 TAIL VSS 5f
C6 CMC VSS 5f
.ends vesal_ota_wires

.subckt vesal_cmfb_wires VB RPC RNC RPO RNO VSS
C1 VB VSS 5f
C2 RPC VSS 3f
C3 RNC VSS 3f
C4 RPO VSS 3f
C5 RNO VSS 3f
.ends vesal_cmfb_wires

* The MIM bottom plates on X, F and L add 20 fF each to the substrate.
.subckt vesal_switches_wires XP XN GP GN FP FN KP KN LP LN VSS
C1 XP VSS 25f
C2 XN VSS 25f
C3 GP VSS 5f
C4 GN VSS 5f
C5 FP VSS 25f
C6 FN VSS 25f
C7 KP VSS 3f
C8 KN VSS 3f
C9 LP VSS 23f
C10 LN VSS 23f
.ends vesal_switches_wires
