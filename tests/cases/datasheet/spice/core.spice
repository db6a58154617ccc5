* core, drawn
.subckt core A B
XB A B blockb
.ends
