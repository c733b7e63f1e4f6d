* Lahtr droop bench: the whole detector on transistors, the rail falling through the trip point
* The rail starts 30 mV above the trip point (1.70 V at code 0), falls 60 mV in 2 ns and stays 30 mV
* below; four runs put the crossing at four phases 1 ns apart in the 4 ns cycle. Two more runs with
* the clock stopped (high: the first stage in evaluation, the largest input capacitance; low: in
* reset) give the input filter's time constant (DR-1). benches/droop_post.py measures.
* Bench: rail through 2 ohm; reference from {vref} through 50 ohm; clock through a kit buffer; TRIM
* pins at code 0 through 1 kohm; FLAG into a kit flip-flop. The clock driver and the flip-flop run
* from their own supply (VBENCH) at the analog supply's level.
.include ../circuits/lahtr.spice
.param trip=1.70 tdrop=20n tstep=50n chigh=1 clow=0
VAVDD avdd 0 {vdd}
VBENCH vbench 0 {vdd}
VRAIL rail_src 0 pwl(0 {trip+0.03} {tdrop} {trip+0.03} {tdrop+2n} {trip-0.03} {tstep} {trip-0.03} {tstep+1p} {trip+0.03})
RRAIL rail_src vsense 2
VREFS vref_src 0 {vref}
RREF vref_src vref 50
VCLK clk_src 0 pulse({vdd*chigh} {vdd*clow} 0.5n 50p 50p 1.95n 4n)
XCLKDRV clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
VTRIM trim_src 0 0
RT4 trim_src trim4 1k
RT3 trim_src trim3 1k
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k
XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 flag avdd 0 lahtr
XLOAD clk flag 0 0 vbench vbench flag_q sky130_fd_sc_hd__dfxtp_1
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
