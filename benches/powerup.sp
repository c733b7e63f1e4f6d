* Lahtr power-up bench
.include ../circuits/lahtr.spice
* AVDD from 0 to its level in 1 us, the clock running at AVDD's own swing, the rail healthy
VAVDD avdd 0 pwl(0 0 1u {vdd})
VCLKN clk_norm 0 pulse(1 0 0.5n 60p 60p 1.94n 4n)
ECLK clk_src 0 value={v(avdd)*v(clk_norm)}
RCLK clk_src clk 100
VRAIL rail_src 0 dc {vcore}
RRAIL rail_src vsense 2
VREFS vref_src 0 dc {vref}
RREF vref_src vref 50
VTRIM trim_src 0 dc 0
RT4 trim_src trim4 1k
RT3 trim_src trim3 1k
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k
RSP trim_src splitp 1k
RSN trim_src splitn 1k
XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 splitp splitn flag avdd 0 lahtr
CFLAG flag 0 5f
.save v(avdd) v(flag)
.control
tran 100p 1.2u
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(avdd) v(flag)
.endc
.end
