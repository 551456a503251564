* legrim_ctrl in icarus, driving rst, cal, en and trim as in the product
* host inputs idle: no calibration start, no trim load, trim code 0
* por_n rises when the supply passes 80% of its final value

* ngspice lowers trtol from its default of 7 to 1 in any circuit that holds an XSPICE device,
* which took the modulator to 2.5 times the time points; xtrtol keeps the default, so the
* deck runs as it does on its own sources. A deck that sets trtol above 1 must set xtrtol to the same.
.option xtrtol=7

vhost_idle host_idle 0 0
aclock_bridge [clk] [host_clk] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
apor_bridge [vdd host_idle host_idle host_idle host_idle host_idle host_idle host_idle host_idle]
+ [host_por host_start host_load host_code5 host_code4 host_code3 host_code2 host_code1 host_code0] por_bridge
.model por_bridge adc_bridge in_low={0.8*vdd} in_high={0.8*vdd} rise_delay=0.1n fall_delay=0.1n

actrl [host_clk host_por host_start host_load host_code5 host_code4 host_code3 host_code2 host_code1 host_code0]
+ [ctrl_rst ctrl_cal ctrl_en ctrl_trim5 ctrl_trim4 ctrl_trim3 ctrl_trim2 ctrl_trim1 ctrl_trim0 ctrl_frozen ctrl_busy]
+ legrim_ctrl_cosim
.model legrim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/legrim_ctrl_cosim.vvp"]

* outputs as unit levels, scaled to the supply as the logic's own rail would be
adrive_bridge [ctrl_rst ctrl_cal ctrl_en ctrl_trim5 ctrl_trim4 ctrl_trim3 ctrl_trim2 ctrl_trim1 ctrl_trim0 ctrl_frozen ctrl_busy]
+ [rst_unit cal_unit en_unit trim5_unit trim4_unit trim3_unit trim2_unit trim1_unit trim0_unit frozen busy] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n
rfrozen frozen 0 1meg
rbusy busy 0 1meg

* standard-cell drivers into the macro's pins
brst rst_source 0 v = v(rst_unit)*v(vdd)
rrst rst_source rst 100
bcal cal_source 0 v = v(cal_unit)*v(vdd)
rcal cal_source cal 100
ben en_source 0 v = v(en_unit)*v(vdd)
ren en_source en 100
btrim0 trim0_source 0 v = v(trim0_unit)*v(vdd)
rtrim0 trim0_source trim0 100
btrim1 trim1_source 0 v = v(trim1_unit)*v(vdd)
rtrim1 trim1_source trim1 100
btrim2 trim2_source 0 v = v(trim2_unit)*v(vdd)
rtrim2 trim2_source trim2 100
btrim3 trim3_source 0 v = v(trim3_unit)*v(vdd)
rtrim3 trim3_source trim3 100
btrim4 trim4_source 0 v = v(trim4_unit)*v(vdd)
rtrim4 trim4_source trim4 100
btrim5 trim5_source 0 v = v(trim5_unit)*v(vdd)
rtrim5 trim5_source trim5 100
