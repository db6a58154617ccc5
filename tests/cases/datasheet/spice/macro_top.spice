* macro, drawn with its LEF
.subckt macro VDD VSS INP INN OUTP READY
XC INP OUTP core
XA INN READY blocka
.ends macro
