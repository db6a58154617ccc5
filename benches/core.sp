core: the drawn core alone, full-scale transfers after a zero, a like and an opposite sample
* The phases, bias currents and references come from the bench, so the figure
* belongs to vesal_core alone. The phases follow vesal_phases' timing at
* tt_27: P2 rises 1.5 ns after CLK falls and falls 4 ns after it rises, P1E
* falls 0.6 ns before P1. The mask holds P2 high through four cycles twice,
* which stretches the holds of samples 24 and 30 to 450 ns for their final
* values, as in the settle bench.

.param fs=0.8 vcmb={9*vdd/34}
.csparam supply={vdd}
.csparam sample={fs}

* supply
VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* enable, bias currents and references
VEN ENS 0 PWL(0 0 151n 0 152n {vdd})
REN ENS EN 100
IBO IBOTA 0 PWL(0 0 151n 0 152n 22u)
IBC IBCMFB 0 PWL(0 0 151n 0 152n 20u)
VVCM VCMS 0 {9*vdd/34}
RVCM VCMS VCM 1k
CVCM VCM 0 2p
VVGCM VGCMS 0 {3*vdd/34}
RVGCM VGCMS VGCM 1k
CVGCM VGCM 0 1p

* phases, 0.3 ns edges through 50 ohm
VP1R P1R 0 PULSE(0 1 5n 0.3n 0.3n 45.3n 100n)
VP1ER P1ER 0 PULSE(0 1 5n 0.3n 0.3n 44.7n 100n)
VP2R P2R 0 PULSE(0 1 51.5n 0.3n 0.3n 52.2n 100n)
VMASK MASK 0 PWL(0 1 2475n 1 2476n 0 2875n 0 2876n 1 3075n 1 3076n 0 3475n 0 3476n 1)
BP1 P1S 0 V={vdd*v(p1r)*v(mask)}
BP1B P1BS 0 V={vdd*(1 - v(p1r)*v(mask))}
BP1E P1ES 0 V={vdd*v(p1er)*v(mask)}
BP1EB P1EBS 0 V={vdd*(1 - v(p1er)*v(mask))}
BP2 P2S 0 V={vdd*(1 - (1 - v(p2r))*v(mask))}
BP2B P2BS 0 V={vdd*(1 - v(p2r))*v(mask)}
RP1 P1S P1 50
RP1B P1BS P1B 50
RP1E P1ES P1E 50
RP1EB P1EBS P1EB 50
RP2 P2S P2 50
RP2B P2BS P2B 50

.include spice/vesal_core.spice
XDUT VDD 0 EN INP INN OUTP OUTN VCM VGCM IBOTA IBCMFB P1 P1B P1E P1EB P2 P2B vesal_core

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p

* sampler reset, 12 ns after CLK rises until 10 ns before it falls
VRSTP RSTP 0 PULSE(0 1 12n 0.5n 0.5n 27.5n 100n)
BRST RSTS 0 V={vdd*v(rstp)*v(mask)}
RRST RSTS RST 100
VRES RES 0 {vcmb}

* sampler bottom plates: 0, +FS, +FS, -FS, -FS, +FS, 0, +FS long, 0, -FS long
VBOT BOT 0 PWL(0 0
+ 1850n 0 1850.5n {fs/2} 1920n {fs/2} 1920.5n 0
+ 1950n 0 1950.5n {fs/2} 2020n {fs/2} 2020.5n 0
+ 2050n 0 2050.5n {-fs/2} 2120n {-fs/2} 2120.5n 0
+ 2150n 0 2150.5n {-fs/2} 2220n {-fs/2} 2220.5n 0
+ 2250n 0 2250.5n {fs/2} 2320n {fs/2} 2320.5n 0
+ 2450n 0 2450.5n {fs/2} 2920n {fs/2} 2920.5n 0
+ 3050n 0 3050.5n {-fs/2} 3520n {-fs/2} 3520.5n 0)
EBOTP BOTPS 0 BOT 0 1
EBOTN BOTNS 0 BOT 0 -1
RBOTP BOTPS BOTP 50
RBOTN BOTNS BOTN 50

.include benches/sampler.spice
XSP INP TOPP BOTP RST RES 0 bench_sampler
XSN INN TOPN BOTN RST RES 0 bench_sampler

.tran 0.2n 3560n
.options method=gear
.save v(outp) v(outn) v(p2)

.control
run
let vd = v(outp) - v(outn)
let p2 = v(p2)
let half = supply/2

* holds of samples 18 to 30, by the CLK fall 10 ns after each search time
let ref_pos = 2440n
let ref_neg = 3040n
compose pos values 1840n 1940n 2240n
compose neg values 2040n 2140n
let like_pos = 1940n
let opp_pos = 2240n
let like_neg = 2140n
let opp_neg = 2040n
source scripts/settle.ctl
.endc
.end
