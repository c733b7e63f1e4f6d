* divider check deck: ratio at 1.70 V, Thevenin resistance, filter time constant, rail current.
* Run from /work/main: ngspice -b benches/blocks/divider.sp
* The rail drives VSENSE through 2 ohm with a 10 ps step; VOUT carries the stand-in for the
* comparator input.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/divider.spice
.option temp=27
* sensed rail: 1.70 V, stepping to 1.80 V at 2 ns with a 10 ps edge, through 2 ohm
Vrail RAIL 0 dc 1.70 pwl(0 1.70 2n 1.70 2.01n 1.80)
Rsrc RAIL VSENSE 2
Xdut VSENSE VOUT 0 divider
Ccmp VOUT 0 18f $ stand-in for the comparator input (input-pair gate plus wiring)
* test current at VOUT: AC 1 A for the Thevenin resistance; in the transient a 4 fC pull
* out of VOUT at 14 ns (200 uA for 20 ps, the size of the input pair's gate charge at tail
* turn-on) for the kickback dip and its recovery
Itest 0 VOUT dc 0 ac 1 pwl(0 0 14n 0 14.005n -200u 14.025n -200u 14.03n 0)
.control
set num_threads=1
option noinit
save v(vout) v(vsense) i(vrail)
op
let ratio = v(vout)/v(vsense)
let vout_v = v(vout)
let idc_ua = -i(vrail)*1e6
print ratio vout_v idc_ua
ac lin 1 1k 1k
let r_th_kohm = mag(v(vout))/1e3
print r_th_kohm
set rth_kohm = $&r_th_kohm
tran 1p 24n
let v0 = 0
let v1 = 0
meas tran v0 find v(vout) at=1.99n
meas tran v1 find v(vout) at=11.99n
let v63 = v0 + 0.6321*(v1-v0)
let v95 = v0 + 0.9502*(v1-v0)
let t63 = -1
let t95 = -1
meas tran t63 when v(vout)=$&v63 rise=1
meas tran t95 when v(vout)=$&v95 rise=1
* time from the middle of the step's edge to the 63 % point
let tau_ns = (t63 - 2.005e-9)*1e9
* dominant pole from the slope between the 63 % and 95 % points (ln(0.3679/0.0498) = 2.0)
let tau_fit_ns = (t95 - t63)/ln((1-0.6321)/(1-0.9502))*1e9
let c_total_ff = tau_ns*1e-9/($rth_kohm*1e3)*1e15
print tau_ns tau_fit_ns c_total_ff
* kickback: dip from the 4 fC pull and the time from its bottom to 63 % recovery
let vb = 0
let vmin = 0
let tmin = 0
meas tran vb find v(vout) at=13.99n
meas tran vmin min v(vout) from=14n to=15n
meas tran tmin min_at v(vout) from=14n to=15n
let vrec = vmin + 0.6321*(vb-vmin)
let trec = -1
meas tran trec when v(vout)=$&vrec rise=1 from=$&tmin
let kick_dip_mv = (vb-vmin)*1e3
let tau_kick_ns = (trec-tmin)*1e9
print kick_dip_mv tau_kick_ns
.endc
.end
