comparator decisions at three common modes

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0

* strobe as the clock generator drives it, high for phase 1 after the gap
vstrobe strobe_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 188n 390.625n)
rstrobe strobe_src strobe 100

* inputs change in the middle of phase 2
* per cycle: +1 mV, -1 mV, +0.5 V, -1 mV, -0.5 V, +1 mV, -1 mV, +1 mV at 0.5, 0.8 and 1.1 V common mode
vinp inp_src 0 pwl(0n 0.5005 340.625n 0.5005 342.625n 0.4995 731.25n 0.4995
+ 733.25n 0.75 1121.88n 0.75 1123.88n 0.4995 1512.5n 0.4995
+ 1514.5n 0.25 1903.12n 0.25 1905.12n 0.5005 2293.75n 0.5005
+ 2295.75n 0.4995 2684.38n 0.4995 2686.38n 0.5005 3075n 0.5005
+ 3077n 0.8005 3465.62n 0.8005 3467.62n 0.7995 3856.25n 0.7995
+ 3858.25n 1.05 4246.88n 1.05 4248.88n 0.7995 4637.5n 0.7995
+ 4639.5n 0.55 5028.12n 0.55 5030.12n 0.8005 5418.75n 0.8005
+ 5420.75n 0.7995 5809.38n 0.7995 5811.38n 0.8005 6200n 0.8005
+ 6202n 1.1005 6590.62n 1.1005 6592.62n 1.0995 6981.25n 1.0995
+ 6983.25n 1.35 7371.88n 1.35 7373.88n 1.0995 7762.5n 1.0995
+ 7764.5n 0.85 8153.12n 0.85 8155.12n 1.1005 8543.75n 1.1005
+ 8545.75n 1.0995 8934.38n 1.0995 8936.38n 1.1005)
vinm inm_src 0 pwl(0n 0.4995 340.625n 0.4995 342.625n 0.5005 731.25n 0.5005
+ 733.25n 0.25 1121.88n 0.25 1123.88n 0.5005 1512.5n 0.5005
+ 1514.5n 0.75 1903.12n 0.75 1905.12n 0.4995 2293.75n 0.4995
+ 2295.75n 0.5005 2684.38n 0.5005 2686.38n 0.4995 3075n 0.4995
+ 3077n 0.7995 3465.62n 0.7995 3467.62n 0.8005 3856.25n 0.8005
+ 3858.25n 0.55 4246.88n 0.55 4248.88n 0.8005 4637.5n 0.8005
+ 4639.5n 1.05 5028.12n 1.05 5030.12n 0.7995 5418.75n 0.7995
+ 5420.75n 0.8005 5809.38n 0.8005 5811.38n 0.7995 6200n 0.7995
+ 6202n 1.0995 6590.62n 1.0995 6592.62n 1.1005 6981.25n 1.1005
+ 6983.25n 0.85 7371.88n 0.85 7373.88n 1.1005 7762.5n 1.1005
+ 7764.5n 1.35 8153.12n 1.35 8155.12n 1.0995 8543.75n 1.0995
+ 8545.75n 1.1005 8934.38n 1.1005 8936.38n 1.0995)

* second integrator output impedance and load
rinp inp_src inp 2k
rinm inm_src inm 2k
cinp inp 0 0.3p
cinm inm 0 0.3p

xdut inp inm strobe dout doutb vdd vss legrim_comparator

* dac decode logic of both integrators
cload_dout dout 0 50f
cload_doutb doutb 0 50f

* a 1 mV input at 1.1 V common mode moves the triode currents by about 0.15 percent, less than
* the default reltol lets node voltages wander, so the decisions are simulated with tight tolerances
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

* first latch node to fall
blatch latch_low 0 v = min(v(xdut.regen_p), v(xdut.regen_m))

.control
save v(vdd) v(strobe) v(dout) v(doutb) v(latch_low) i(vdd)
tran 0.1n 9425n 0 0.1n

meas tran supply find v(vdd) at=10n
let half = supply/2
compose expected values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1

let wrong = 0
let decision_max = 0
let output_max = 0
let k = 0
while k lt 24
  let tk = 40e-9 + k*390.625e-9
  let ts = tk + 150e-9

  * read both outputs late in phase 1
  let level = -1
  let level_b = -1
  meas tran level find v(dout) at=$&ts
  meas tran level_b find v(doutb) at=$&ts
  let got = level gt half
  let got_b = level_b gt half
  let miss = abs(got - expected[k]) + abs(got_b - (1 - expected[k]))
  if miss gt 0
    let wrong = wrong + 1
    echo "cycle $&k wrong: dout $&level doutb $&level_b"
  end

  * strobe to first latch node at mid supply
  let t_strobe = -1
  let t_latch = -1
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&tk
  meas tran t_latch when v(latch_low)=$&half fall=1 td=$&tk
  if t_latch lt 0
    let wrong = wrong + 1
    echo "cycle $&k: latch did not resolve"
  else
    let decision_max = max(decision_max, t_latch - t_strobe)
  end

  * strobe to output edge where the decision changes
  if k gt 0
    if expected[k] ne expected[k - 1]
      let t_out = -1
      meas tran t_out when v(dout)=$&half cross=1 td=$&tk
      if t_out lt 0
        let wrong = wrong + 1
      else
        let output_max = max(output_max, t_out - t_strobe)
      end
    end
  end
  let k = k + 1
end

meas tran idd_avg avg i(vdd) from=40n to=9415.625n
let supply_ua = -idd_avg*1e6
let decision_ns = decision_max*1e9
let output_delay_ns = output_max*1e9

echo "decisions = 24"
echo "wrong_decisions = $&wrong"
echo "decision_delay_ns = $&decision_ns"
echo "output_delay_ns = $&output_delay_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
