clock generator phases, gaps, delays and supply current

.param period = 390.625n
.param start = 20n

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0

* clock and enable through a source impedance
* en drops for cycles 7 and 8 to check that every phase is held off
vclk clk_src 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_src clk 200
ven en_src 0 pwl(0 {vdd} {start + 6*period + 290n} {vdd} {start + 6*period + 291n} 0
+ {start + 8*period + 290n} 0 {start + 8*period + 291n} {vdd})
ren en_src en 200

xdut clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss legrim_clkgen

* switch gates of both integrators
cload_p1 p1 0 0.5p
cload_p1b p1b 0 0.5p
cload_p1d p1d 0 0.5p
cload_p1db p1db 0 0.5p
cload_p2 p2 0 0.5p
cload_p2b p2b 0 0.5p
cload_p2d p2d 0 0.5p
cload_p2db p2db 0 0.5p

* comparator on strobe, on its own supply to keep it out of the supply current
vdd_comparator vdd_comparator 0 {vdd}
vinp inp 0 0.81
vinm inm 0 0.79
xcomparator inp inm strobe dout doutb vdd_comparator vss legrim_comparator
cload_dout dout 0 50f
cload_doutb doutb 0 50f

.control
save v(vdd) v(clk) v(en) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(strobe) i(vdd) i(vinp) i(vinm)
tran 0.05n 3926.25n 0 0.05n

meas tran supply find v(vdd) at=10n
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let t = 390.625e-9
let start = 20e-9

* phase edges in cycle 4
let c = start + 3*t
meas tran p1_rise when v(p1)=$&half rise=1 td=$&c
meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&c
meas tran p1d_rise when v(p1d)=$&half rise=1 td=$&c
meas tran p1db_fall when v(p1db)=$&half fall=1 td=$&c
meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&c
let c2 = c + t/4
meas tran p1_fall when v(p1)=$&half fall=1 td=$&c2
meas tran p1b_rise when v(p1b)=$&half rise=1 td=$&c2
meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&c2
meas tran p1db_rise when v(p1db)=$&half rise=1 td=$&c2
meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&c2
meas tran p2_rise when v(p2)=$&half rise=1 td=$&c2
meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&c2
meas tran p2d_rise when v(p2d)=$&half rise=1 td=$&c2
meas tran p2db_fall when v(p2db)=$&half fall=1 td=$&c2
let c3 = c + 3*t/4
meas tran p2_fall when v(p2)=$&half fall=1 td=$&c3
meas tran p2b_rise when v(p2b)=$&half rise=1 td=$&c3
meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&c3
meas tran p2db_rise when v(p2db)=$&half rise=1 td=$&c3
meas tran p1_next when v(p1)=$&half rise=1 td=$&c3
meas tran p1b_next when v(p1b)=$&half fall=1 td=$&c3
meas tran strobe_next when v(strobe)=$&half rise=1 td=$&c3

* gaps: last edge that opens a phase to first edge that closes the other
let off1 = max(max(p1_fall, p1b_rise), max(p1d_fall, p1db_rise))
let on2 = min(min(p2_rise, p2b_fall), min(p2d_rise, p2db_fall))
let off2 = max(max(p2_fall, p2b_rise), max(p2d_fall, p2db_rise))
let on1 = min(p1_next, p1b_next)
let gap12 = (on2 - off1)*1e9
let gap21 = (on1 - off2)*1e9
let gap_min_ns = min(gap12, gap21)
let gap_max_ns = max(gap12, gap21)

* delayed copies against their early phases
let d1r = (min(p1d_rise, p1db_fall) - max(p1_rise, p1b_fall))*1e9
let d1f = (min(p1d_fall, p1db_rise) - max(p1_fall, p1b_rise))*1e9
let d2r = (min(p2d_rise, p2db_fall) - max(p2_rise, p2b_fall))*1e9
let d2f = (min(p2d_fall, p2db_rise) - max(p2_fall, p2b_rise))*1e9
let delay_min_ns = min(min(d1r, d1f), min(d2r, d2f))
let delay_max_ns = max(max(d1r, d1f), max(d2r, d2f))

* bottom-plate sampling needs the delay on the opening edges
let opening_delay_min_ns = min(d1f, d2f)
let closing_delay_min_ns = min(d1r, d2r)

* complement skew
let skew1 = abs(p1_rise - p1b_fall)
let skew2 = abs(p1d_fall - p1db_rise)
let skew3 = abs(p2_rise - p2b_fall)
let skew4 = abs(p2d_fall - p2db_rise)
let skew_max_ns = max(max(skew1, skew2), max(skew3, skew4))*1e9

* strobe rises after phase 2 has ended, leads p1d and falls before phase 2
let strobe_after_p2_ns = (strobe_next - off2)*1e9
let strobe_lead_ns = (p1d_rise - strobe_rise)*1e9
let strobe_after_p1_ns = (strobe_rise - p1_rise)*1e9
let strobe_margin_ns = (on2 - strobe_fall)*1e9

* edge times 10 to 90 percent
meas tran tr_p1 trig v(p1) val=$&lo rise=1 td=$&c targ v(p1) val=$&hi rise=1 td=$&c
meas tran tf_p1 trig v(p1) val=$&hi fall=1 td=$&c2 targ v(p1) val=$&lo fall=1 td=$&c2
meas tran tr_p1b trig v(p1b) val=$&lo rise=1 td=$&c2 targ v(p1b) val=$&hi rise=1 td=$&c2
meas tran tf_p1b trig v(p1b) val=$&hi fall=1 td=$&c targ v(p1b) val=$&lo fall=1 td=$&c
meas tran tr_p1d trig v(p1d) val=$&lo rise=1 td=$&c targ v(p1d) val=$&hi rise=1 td=$&c
meas tran tf_p1d trig v(p1d) val=$&hi fall=1 td=$&c2 targ v(p1d) val=$&lo fall=1 td=$&c2
meas tran tr_p1db trig v(p1db) val=$&lo rise=1 td=$&c2 targ v(p1db) val=$&hi rise=1 td=$&c2
meas tran tf_p1db trig v(p1db) val=$&hi fall=1 td=$&c targ v(p1db) val=$&lo fall=1 td=$&c
meas tran tr_p2 trig v(p2) val=$&lo rise=1 td=$&c2 targ v(p2) val=$&hi rise=1 td=$&c2
meas tran tf_p2 trig v(p2) val=$&hi fall=1 td=$&c3 targ v(p2) val=$&lo fall=1 td=$&c3
meas tran tr_p2b trig v(p2b) val=$&lo rise=1 td=$&c3 targ v(p2b) val=$&hi rise=1 td=$&c3
meas tran tf_p2b trig v(p2b) val=$&hi fall=1 td=$&c2 targ v(p2b) val=$&lo fall=1 td=$&c2
meas tran tr_p2d trig v(p2d) val=$&lo rise=1 td=$&c2 targ v(p2d) val=$&hi rise=1 td=$&c2
meas tran tf_p2d trig v(p2d) val=$&hi fall=1 td=$&c3 targ v(p2d) val=$&lo fall=1 td=$&c3
meas tran tr_p2db trig v(p2db) val=$&lo rise=1 td=$&c3 targ v(p2db) val=$&hi rise=1 td=$&c3
meas tran tf_p2db trig v(p2db) val=$&hi fall=1 td=$&c2 targ v(p2db) val=$&lo fall=1 td=$&c2
let edge1 = max(max(max(tr_p1, tf_p1), max(tr_p1b, tf_p1b)), max(max(tr_p1d, tf_p1d), max(tr_p1db, tf_p1db)))
let edge2 = max(max(max(tr_p2, tf_p2), max(tr_p2b, tf_p2b)), max(max(tr_p2d, tf_p2d), max(tr_p2db, tf_p2db)))
let edge_max_ns = max(edge1, edge2)*1e9

* supply current over cycles 3 to 6
let a = start + 2*t
let b = start + 6*t
meas tran idd_avg avg i(vdd) from=$&a to=$&b
let supply_ua = -idd_avg*1e6

* phases while en is low, cycles 7 and 8
let e1 = start + 6*t + 320n
let e2 = start + 8*t + 280n
meas tran high_p1 max v(p1) from=$&e1 to=$&e2
meas tran high_p1d max v(p1d) from=$&e1 to=$&e2
meas tran high_p2 max v(p2) from=$&e1 to=$&e2
meas tran high_p2d max v(p2d) from=$&e1 to=$&e2
meas tran high_strobe max v(strobe) from=$&e1 to=$&e2
meas tran low_p1b min v(p1b) from=$&e1 to=$&e2
meas tran low_p1db min v(p1db) from=$&e1 to=$&e2
meas tran low_p2b min v(p2b) from=$&e1 to=$&e2
meas tran low_p2db min v(p2db) from=$&e1 to=$&e2
let disabled_high_v = max(max(max(high_p1, high_p1d), max(high_p2, high_p2d)), high_strobe)
let disabled_low_v = min(min(low_p1b, low_p1db), min(low_p2b, low_p2db))

* phases again after en returns
let r1 = start + 9*t
meas tran p1_after when v(p1)=$&half rise=1 td=$&r1
let restart_ns = (p1_after - r1)*1e9

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "opening_delay_min_ns = $&opening_delay_min_ns"
echo "closing_delay_min_ns = $&closing_delay_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "strobe_after_p2_ns = $&strobe_after_p2_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_after_p1_ns = $&strobe_after_p1_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "supply_ua = $&supply_ua"
echo "disabled_high_v = $&disabled_high_v"
echo "disabled_low_v = $&disabled_low_v"
echo "restart_ns = $&restart_ns"
let cycles_simulated = 3926.25e-9/t
echo "cycles_simulated = $&cycles_simulated"

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
