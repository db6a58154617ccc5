pins: capacitance of INP and INN with the input switches open
* PD is high from the start, so the sequencer holds BIAS_EN and RUN low and
* every switch of the core is open. Each pin sits at VCM through 1 kohm and
* takes a 10 mV ramp over 20 ns while the other pin is held, and its
* capacitance is the charge that its source delivers over the step.

.param vcmb={0.265*vdd} step=10m inp_at=300n inn_at=600n
.csparam inp_at={inp_at}
.csparam inn_at={inn_at}

VDD VDDS 0 {vdd}
RVDD VDDS VDD 0.2

* CLK is held low. With PD high no phase could move anyway, and a running
* clock would couple its edges into the few attocoulombs that we integrate.
VCLK CLKS 0 0
RCLK CLKS CLK 50
VRSTN RSTNS 0 {vdd}
RRSTN RSTNS RST_N 100
VPD PDS 0 {vdd}
RPD PDS PD 100

* pins at VCM, each stepped in turn
VINP INPS 0 PWL(0 {vcmb} {inp_at} {vcmb} {inp_at+20n} {vcmb+step})
RINP INPS INP 1k
VINN INNS 0 PWL(0 {vcmb} {inn_at} {vcmb} {inn_at+20n} {vcmb+step})
RINN INNS INN 1k

.include spice/vesal_core.spice
.include spice/vesal_top.spice
.include spice/vesal.spice
XDUT VDD 0 CLK PD RST_N INP INN OUTP OUTN READY vesal

* ADC load
CADCP OUTP 0 0.5p
CADCN OUTN 0 0.5p
CREADY READY 0 20f

.tran 0.1n 800n 0 0.5n
.options method=gear
.save i(vinp) i(vinn) v(inp) v(inn)

.control
run
let iinp = -i(vinp)
let iinn = -i(vinn)

* Leakage into the pin flows before the step too, so the current of the
* 100 ns before each step is taken off the charge of the 100 ns after it.
let inp_from = inp_at - 100n
let inp_to = inp_at + 100n
let inn_from = inn_at - 100n
let inn_to = inn_at + 100n
meas tran inp_base avg iinp from=$&inp_from to=$&inp_at
meas tran inp_charge integ iinp from=$&inp_at to=$&inp_to
meas tran inp_before find v(inp) at=$&inp_at
meas tran inp_after find v(inp) at=$&inp_to
meas tran inn_base avg iinn from=$&inn_from to=$&inn_at
meas tran inn_charge integ iinn from=$&inn_at to=$&inn_to
meas tran inn_before find v(inn) at=$&inn_at
meas tran inn_after find v(inn) at=$&inn_to

let inp_ff = 1e15*(inp_charge - 100n*inp_base)/(inp_after - inp_before)
let inn_ff = 1e15*(inn_charge - 100n*inn_base)/(inn_after - inn_before)
echo "inp_ff = $&inp_ff"
echo "inn_ff = $&inn_ff"
.endc
.end
