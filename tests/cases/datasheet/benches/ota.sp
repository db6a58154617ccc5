ota: a bench on a schematic block alone
XOTA 1 0 blockb
.end
