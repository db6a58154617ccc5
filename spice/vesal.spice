* vesal: the macro, vesal_top with the routed sequencer
.subckt vesal VDD VSS CLK PD RST_N INP INN OUTP OUTN READY
XTOP VDD VSS CLK BIAS_EN RUN INP INN OUTP OUTN vesal_top
XSEQ VDD VSS CLK RST_N PD BIAS_EN RUN READY vesal_sequencer
.ends vesal
