* Lahtr droop bench
.include ../circuits/lahtr.spice
* rail from 30 mV above the trip point, 60 mV down in 2 ns
.param trip=1.70 tdrop=20n tstep=50n chigh=1 clow=0
VAVDD avdd 0 {vdd}
VRAIL rail_src 0 pwl(0 {trip+0.03} {tdrop} {trip+0.03} {tdrop+2n} {trip-0.03} {tstep} {trip-0.03} {tstep+1p} {trip+0.03})
RRAIL rail_src vsense 2
VREFS vref_src 0 {vref}
RREF vref_src vref 50
* clock stopped high or low for the filter runs
VCLK clk_src 0 pulse({vdd*chigh} {vdd*clow} 0.5n 60p 60p 1.94n 4n)
RCLK clk_src clk 100
VTRIM trim_src 0 0
RT4 trim_src trim4 1k
RT3 trim_src trim3 1k
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k
RSP trim_src splitp 1k
RSN trim_src splitn 1k
XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 splitp splitn flag avdd 0 lahtr
CFLAG flag 0 5f
.control
set wr_singlescale
set wr_vecnames
* four crossing phases: the ramp's midpoint at 21, 22, 23 and 24 ns; clock edges at 2.5 + 4n ns
alterparam tdrop=20n
reset
tran 20p 40n
wrdata droop_phase0.txt v(vsense) v(flag) v(clk)
alterparam tdrop=21n
reset
tran 20p 40n
wrdata droop_phase1.txt v(vsense) v(flag) v(clk)
alterparam tdrop=22n
reset
tran 20p 40n
wrdata droop_phase2.txt v(vsense) v(flag) v(clk)
alterparam tdrop=23n
reset
tran 20p 40n
wrdata droop_phase3.txt v(vsense) v(flag) v(clk)
* the filter: clock stopped high, then low; the rail falls at 5 ns and steps back up at 15 ns
alterparam tdrop=5n
alterparam tstep=15n
alterparam clow=1
reset
tran 10p 25n
wrdata droop_tau_high.txt v(vsense) v(xdut.inp)
alterparam chigh=0
alterparam clow=0
reset
tran 10p 25n
wrdata droop_tau_low.txt v(vsense) v(xdut.inp)
.endc
