* block b
.subckt blockb A B
R1 A B 1k
.ends
