pd: a bench on the drawn macro
XDUT 1 0 2 3 4 5 macro
.end
