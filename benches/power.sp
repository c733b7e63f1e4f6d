* power: Lahtr's average power at 250 MHz, analog supply and the divider's current from the rail
* The bench around the IP is that of the command benches (lahtr/fixture.py): the rail from {vcore}
* through 2 ohm, held (no droop); the reference from {vref} through 50 ohm; an ideal 250 MHz 50 %
* clock with 50 ps edges through a kit buf_4; TRIM at code 0 through 1 kohm; FLAG into a kit
* flip-flop clocked by the same clock. The clock driver and the flip-flop run from VBENCH (same DC
* level as AVDD), so their current is not the IP's. The clock starts high, so that the operating
* point leaves the trim registers' master latches transparent and defined, falls at 0.5 ns and
* rises at 2.5 + 4k ns. 12.5 periods are run (13 rising edges); benches/power_post.py averages the
* AVDD power and the rail's power (divider current times v(vsense)) over the whole cycles after
* the first three, from the wrdata file written below.
.include ../circuits/lahtr.spice
VAVDD avdd 0 dc {vdd}
VBENCH vbench 0 dc {vdd}
VRAIL rail_src 0 dc {vcore}
RRAIL rail_src vsense 2
VREFS vref_src 0 dc {vref}
RREF vref_src vref 50
VCLK clk_src 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
XCLKDRV clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
VTRIM trim_src 0 dc 0
RT4 trim_src trim4 1k
RT3 trim_src trim3 1k
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k
XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 flag avdd 0 lahtr
XLOAD clk flag 0 0 vbench vbench flag_q sky130_fd_sc_hd__dfxtp_1
.save v(avdd) i(vavdd) v(vsense) i(vrail) v(clk) v(flag)
.control
set num_threads=1
tran 10p 51n
set wr_singlescale
set wr_vecnames
wrdata power.txt v(avdd) i(vavdd) v(vsense) i(vrail) v(clk) v(flag)
.endc
.end
