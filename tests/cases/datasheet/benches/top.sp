top: a bench that reaches the drawn core
.include spice/core.spice
XDUT 1 0 core
.end
