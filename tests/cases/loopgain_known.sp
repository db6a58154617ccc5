loopgain: a two-pole loop with a loaded break point
* The OTA is a transconductor of 1 mS with 100 kohm at its output. The
* network is 100 kohm with 0.8 pF back to the sensed node, so the break point
* is loaded from both sides. From the element values, T is 100 at DC and crosses unity
* at 12.39 MHz with 16.28 degrees of margin.
.param gm=1m
GOTA O 0 M 0 {gm}
RO O 0 100k
CO O 0 2p
VZ N O DC 0 AC 0
IZ 0 N DC 0 AC 0
RN N M 100k
CM M 0 0.8p
.control
alter vz ac=1
ac dec 50 1k 10g
let tv = -v(o)/v(n)
set vplot = $curplot
alter vz ac=0
alter iz ac=1
ac dec 50 1k 10g
let iz = i(vz)
let tv = {$vplot}.tv
set loop = known
source scripts/loopgain.ctl
.endc
.end
