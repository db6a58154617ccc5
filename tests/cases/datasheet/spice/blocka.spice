* block a
.subckt blocka A B
R1 A B 1k
.ends
