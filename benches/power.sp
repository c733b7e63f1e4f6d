* Lahtr power bench
.include ../circuits/lahtr.spice
VAVDD avdd 0 dc {vdd}
VRAIL rail_src 0 dc {vcore}
RRAIL rail_src vsense 2
VREFS vref_src 0 dc {vref}
RREF vref_src vref 50
VCLK clk_src 0 pulse({vdd} 0 0.5n 60p 60p 1.94n 4n)
RCLK clk_src clk 100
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
* 12.5 periods; power_post.py averages the whole cycles after the third
.save v(avdd) i(vavdd) v(vsense) i(vrail) v(clk) v(flag)
.control
set num_threads=1
tran 10p 51n
set wr_singlescale
set wr_vecnames
wrdata power.txt v(avdd) i(vavdd) v(vsense) i(vrail) v(clk) v(flag)
.endc
.end
