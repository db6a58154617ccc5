phases: clock phases from power-down through a run and an early stop

.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam full={vdd}

* supply
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 0.5

* clock, 100 ns, 0.5 ns edges, through 50 ohm
VCLK CLKS 0 PULSE(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK CLKS CLK 50

* RUN rises 1 ns after the falling edge at 1060 ns and drops in the middle of a P1
VRUN RUNS 0 PWL(0 0 1061n 0 1062n {vdd} 1635n {vdd} 1636n 0)
RRUN RUNS RUN 1k

XDUT VDD 0 CLK RUN P1 P1B P1E P1EB P2 P2B vesal_phases

* the drawn core's load on each phase line, switch gates and wiring
VVCM VCMS 0 {0.265*vdd}
RVCM VCMS VCM 1k
CVCM VCM 0 2p
.include benches/wire_loads.spice
XLOAD P1 P1B P1E P1EB P2 P2B VCM VDD 0 vesal_phase_loads

.tran 20p 1900n
.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) i(vsup)

.control
run

* CLK falling to P2 rising
meas tran rise1 trig v(clk) val=$&half fall=1 td=1100n targ v(p2) val=$&half rise=1 td=1100n
meas tran rise2 trig v(clk) val=$&half fall=2 td=1100n targ v(p2) val=$&half rise=2 td=1100n
meas tran rise3 trig v(clk) val=$&half fall=3 td=1100n targ v(p2) val=$&half rise=3 td=1100n
meas tran rise4 trig v(clk) val=$&half fall=4 td=1100n targ v(p2) val=$&half rise=4 td=1100n
let p2_rise_ns = 1e9*max(max(rise1, rise2), max(rise3, rise4))
echo "p2_rise_ns = $&p2_rise_ns"

* CLK rising to P2 falling, first hold after RUN included
meas tran hold1 trig v(clk) val=$&half rise=1 td=1100n targ v(p2) val=$&half fall=1 td=1100n
meas tran hold2 trig v(clk) val=$&half rise=2 td=1100n targ v(p2) val=$&half fall=2 td=1100n
meas tran hold3 trig v(clk) val=$&half rise=3 td=1100n targ v(p2) val=$&half fall=3 td=1100n
meas tran hold4 trig v(clk) val=$&half rise=4 td=1100n targ v(p2) val=$&half fall=4 td=1100n
let hold_ns = 1e9*min(min(hold1, hold2), min(hold3, hold4))
echo "hold_ns = $&hold_ns"

* non-overlap of P1 and P2
meas tran gapa1 trig v(p2) val=$&half fall=1 td=1100n targ v(p1) val=$&half rise=1 td=1100n
meas tran gapa2 trig v(p2) val=$&half fall=2 td=1100n targ v(p1) val=$&half rise=2 td=1100n
meas tran gapa3 trig v(p2) val=$&half fall=3 td=1100n targ v(p1) val=$&half rise=3 td=1100n
meas tran gapa4 trig v(p2) val=$&half fall=4 td=1100n targ v(p1) val=$&half rise=4 td=1100n
meas tran gapb1 trig v(p1) val=$&half fall=1 td=1100n targ v(p2) val=$&half rise=1 td=1100n
meas tran gapb2 trig v(p1) val=$&half fall=2 td=1100n targ v(p2) val=$&half rise=2 td=1100n
meas tran gapb3 trig v(p1) val=$&half fall=3 td=1100n targ v(p2) val=$&half rise=3 td=1100n
meas tran gapb4 trig v(p1) val=$&half fall=4 td=1100n targ v(p2) val=$&half rise=4 td=1100n
let gapa = min(min(gapa1, gapa2), min(gapa3, gapa4))
let gapb = min(min(gapb1, gapb2), min(gapb3, gapb4))
let nonoverlap_ns = 1e9*min(gapa, gapb)
echo "nonoverlap_ns = $&nonoverlap_ns"

* non-overlap of the PMOS halves, P1B and P2B low
meas tran gapc1 trig v(p2b) val=$&half rise=1 td=1100n targ v(p1b) val=$&half fall=1 td=1100n
meas tran gapc2 trig v(p2b) val=$&half rise=2 td=1100n targ v(p1b) val=$&half fall=2 td=1100n
meas tran gapd1 trig v(p1b) val=$&half rise=1 td=1100n targ v(p2b) val=$&half fall=1 td=1100n
meas tran gapd2 trig v(p1b) val=$&half rise=2 td=1100n targ v(p2b) val=$&half fall=2 td=1100n
let complement_gap_ns = 1e9*min(min(gapc1, gapc2), min(gapd1, gapd2))
echo "complement_gap_ns = $&complement_gap_ns"

* P1E falling ahead of P1, the stop by RUN included
meas tran lead1 trig v(p1e) val=$&half fall=1 td=1100n targ v(p1) val=$&half fall=1 td=1100n
meas tran lead2 trig v(p1e) val=$&half fall=2 td=1100n targ v(p1) val=$&half fall=2 td=1100n
meas tran lead3 trig v(p1e) val=$&half fall=3 td=1100n targ v(p1) val=$&half fall=3 td=1100n
meas tran lead4 trig v(p1e) val=$&half fall=4 td=1100n targ v(p1) val=$&half fall=4 td=1100n
meas tran lead5 trig v(p1e) val=$&half fall=6 td=1100n targ v(p1) val=$&half fall=6 td=1100n
let p1e_lead_ns = 1e9*min(min(min(lead1, lead2), min(lead3, lead4)), lead5)
echo "p1e_lead_ns = $&p1e_lead_ns"

* P1E rising with or after P1
meas tran after1 trig v(p1) val=$&half rise=1 td=1100n targ v(p1e) val=$&half rise=1 td=1100n
meas tran after2 trig v(p1) val=$&half rise=2 td=1100n targ v(p1e) val=$&half rise=2 td=1100n
let p1e_after_ns = 1e9*min(after1, after2)
echo "p1e_after_ns = $&p1e_after_ns"

* first phase after RUN rises
meas tran first1 when v(p1)=$&half rise=1 td=1000n
meas tran first2 when v(p2)=$&half rise=1 td=1000n
let first_phase_p2 = first2 lt first1
echo "first_phase_p2 = $&first_phase_p2"

* every switch open while RUN is low, before the run and after the stop
meas tran off1 max v(p1) from=20n to=1060n
meas tran off2 max v(p1e) from=20n to=1060n
meas tran off3 max v(p2) from=20n to=1060n
meas tran off4 min v(p1b) from=20n to=1060n
meas tran off5 min v(p1eb) from=20n to=1060n
meas tran off6 min v(p2b) from=20n to=1060n
meas tran stop1 max v(p1) from=1700n to=1900n
meas tran stop2 max v(p1e) from=1700n to=1900n
meas tran stop3 max v(p2) from=1700n to=1900n
meas tran stop4 min v(p1b) from=1700n to=1900n
meas tran stop5 min v(p1eb) from=1700n to=1900n
meas tran stop6 min v(p2b) from=1700n to=1900n
let closed = max(max(max(off1, off2), max(off3, stop1)), max(stop2, stop3))
let opened = min(min(min(off4, off5), min(off6, stop4)), min(stop5, stop6))
let stray_mv = 1000*max(closed, full - opened)
echo "stray_mv = $&stray_mv"

* complements, one running cycle
meas tran t1r when v(p1)=$&half rise=1 td=1300n
meas tran t1br when v(p1b)=$&half rise=1 td=1300n
meas tran t1f when v(p1)=$&half fall=1 td=1300n
meas tran t1bf when v(p1b)=$&half fall=1 td=1300n
meas tran ter when v(p1e)=$&half rise=1 td=1300n
meas tran tebr when v(p1eb)=$&half rise=1 td=1300n
meas tran tef when v(p1e)=$&half fall=1 td=1300n
meas tran tebf when v(p1eb)=$&half fall=1 td=1300n
meas tran t2r when v(p2)=$&half rise=1 td=1300n
meas tran t2br when v(p2b)=$&half rise=1 td=1300n
meas tran t2f when v(p2)=$&half fall=1 td=1300n
meas tran t2bf when v(p2b)=$&half fall=1 td=1300n
let skew1 = max(abs(t1r - t1bf), abs(t1f - t1br))
let skewe = max(abs(ter - tebf), abs(tef - tebr))
let skew2 = max(abs(t2r - t2bf), abs(t2f - t2br))
let skew_ns = 1e9*max(max(skew1, skewe), skew2)
echo "skew_ns = $&skew_ns"

* 10 to 90 percent edges, same cycle
* Each edge starts at the last crossing of its start level before it reaches
* its end level. A neighbouring line's edge couples a dip onto a line that is
* still high, and that dip must not count as the start of its edge. A failed
* measure keeps its old value, so each one starts from -1 and a miss prints
* no figure.
let edge_ns = 0
let edges = 0
foreach line p1 p1b p1e p1eb p2 p2b
  let rise_end = -1
  let rise_start = -1
  let fall_end = -1
  let fall_start = -1
  meas tran rise_end when v($line)=$&high rise=1 td=1300n
  meas tran rise_start when v($line)=$&low rise=last from=1300n to=$&rise_end
  meas tran fall_end when v($line)=$&low fall=1 td=1300n
  meas tran fall_start when v($line)=$&high fall=last from=1300n to=$&fall_end
  if rise_start > 0 and fall_start > 0
    let edge_ns = max(edge_ns, 1e9*max(rise_end - rise_start, fall_end - fall_start))
    let edges = edges + 1
  end
end
if edges = 6
  echo "edge_ns = $&edge_ns"
end

* supply current over whole clock periods, in power-down and running
meas tran ipd avg i(vsup) from=200n to=1000n
meas tran irun avg i(vsup) from=1210n to=1610n
let pd_current_ua = -1e6*ipd
let supply_ua = -1e6*irun
echo "pd_current_ua = $&pd_current_ua"
echo "supply_ua = $&supply_ua"
.endc

.end
