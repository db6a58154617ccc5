settle: a bench that reaches the drawn core
.include spice/core.spice
XA 1 2 blocka
XDUT 2 0 core
.end
