* clock_gen check deck: CLK_I / CLKB_I alignment, edges, pin delay, supply current, pin load.
* Run from /work/main: ngspice -b benches/blocks/clock_gen.sp
* The CLK pin is driven by a kit sky130_fd_sc_hd__inv_2 (its own supply) from a 250 MHz 50 %
* pulse with 50 ps edges; CLK_I and CLKB_I carry stand-ins for the core's gate loads.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/clock_gen.spice
.include circuits/trim_decode.spice
.param vdd=1.8
.option temp=27
Vdd AVDD 0 {vdd}
Vdrv VDRV 0 {vdd}
* pulse source inverted, so that CLK (after the driver) rises at 0.5 ns + k x 4 ns
Vpul PUL 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
Xdrv PUL 0 0 VDRV VDRV CLKD sky130_fd_sc_hd__inv_2
Vmeas CLKD CLK 0 $ ammeter for the pin charge
Cw_clk CLKD 0 2f $ estimated wire load of the clock route to the pin (before the ammeter)
Xdut CLK CLK_I CLKB_I AVDD 0 clock_gen
Cl_clki CLK_I 0 12f $ stand-in for the core's gate loads on CLK_I (tail + two precharge gates)
Cl_clkbi CLKB_I 0 8f $ stand-in for the core's gate load on CLKB_I (latch tail)
Cw_clki CLK_I 0 1f $ estimated wire load of the route to the core
Cw_clkbi CLKB_I 0 1f $ estimated wire load of the route to the core
* trim_decode's pulse loads CLK, CLK_I and CLKB_I; on its own supply, pins at 0, bit lines open
Vtd AVDD_TD 0 {vdd}
Xtd CLK CLK_I CLKB_I 0 0 0 0 0 0 0 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN AVDD_TD 0 trim_decode
.control
set num_threads=1
option noinit
save v(clk) v(clk_i) v(clkb_i) v(avdd) i(vdd) i(vmeas)
tran 1p 14n
let vh = 0
meas tran vh find v(avdd) at=1n
let vh50 = 0.5*vh
let vh10 = 0.1*vh
let vh90 = 0.9*vh
* measured cycle: CLK rises at 8.5 ns, falls at 10.5 ns
let t_clk_r = -1
let t_ci_r = -1
let t_cb_f = -1
let t_clk_f = -1
let t_ci_f = -1
let t_cb_r = -1
meas tran t_clk_r when v(clk)=$&vh50 rise=1 from=8n
meas tran t_ci_r when v(clk_i)=$&vh50 rise=1 from=8n
meas tran t_cb_f when v(clkb_i)=$&vh50 fall=1 from=8n
meas tran t_clk_f when v(clk)=$&vh50 fall=1 from=10n
meas tran t_ci_f when v(clk_i)=$&vh50 fall=1 from=10n
meas tran t_cb_r when v(clkb_i)=$&vh50 rise=1 from=10n
* every edge time must have been found (a failed meas keeps its initial -1)
let meas_ok = (t_clk_r gt 0)*(t_ci_r gt 0)*(t_cb_f gt 0)*(t_clk_f gt 0)*(t_ci_f gt 0)*(t_cb_r gt 0)
print meas_ok
let skew_ps = (t_cb_f - t_ci_r)*1e12
let skew_other_ps = (t_cb_r - t_ci_f)*1e12
let pin_to_clk_i_ps = (t_ci_r - t_clk_r)*1e12
let pin_to_clkb_i_ps = (t_cb_f - t_clk_r)*1e12
print skew_ps skew_other_ps pin_to_clk_i_ps pin_to_clkb_i_ps
* 10-90 % edges
let ta = -1
let tb = -1
meas tran ta when v(clk_i)=$&vh10 rise=1 from=8n
meas tran tb when v(clk_i)=$&vh90 rise=1 from=8n
let clk_i_rise_ps = (tb-ta)*1e12
meas tran ta when v(clkb_i)=$&vh90 fall=1 from=8n
meas tran tb when v(clkb_i)=$&vh10 fall=1 from=8n
let clkb_i_fall_ps = (tb-ta)*1e12
meas tran ta when v(clk_i)=$&vh90 fall=1 from=10n
meas tran tb when v(clk_i)=$&vh10 fall=1 from=10n
let clk_i_fall_ps = (tb-ta)*1e12
meas tran ta when v(clkb_i)=$&vh10 rise=1 from=10n
meas tran tb when v(clkb_i)=$&vh90 rise=1 from=10n
let clkb_i_rise_ps = (tb-ta)*1e12
meas tran ta when v(clk)=$&vh10 rise=1 from=8n
meas tran tb when v(clk)=$&vh90 rise=1 from=8n
let clk_pin_rise_ps = (tb-ta)*1e12
print clk_i_rise_ps clkb_i_fall_ps clk_i_fall_ps clkb_i_rise_ps clk_pin_rise_ps
* average AVDD current of the block over two full periods (4 to 12 ns)
let iavg = 0
meas tran iavg avg i(vdd) from=4n to=12n
let iavg_ua = -iavg*1e6
* pin load: charge into the CLK pin on its rising edge, over the swing
let qpin = 0
meas tran qpin integ i(vmeas) from=8.3n to=9.3n
let cin_clk_ff = qpin/vh*1e15
print iavg_ua cin_clk_ff
.endc
.end
