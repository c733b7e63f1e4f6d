* ref_filter check deck: DC at VOUT against VREF, Thevenin resistance, time constant, current.
* Run from /work/main: ngspice -b benches/blocks/ref_filter.sp
* The reference drives VREF through 2 ohm (as the rail drives the divider) with a 10 ps step
* of 50 mV; VOUT carries the stand-in for the comparator input.
* A step on VREF moves both ends of the string (a rail step moves one end of the divider), so
* the string's poly capacitance is charged differently and the 63 % point (tau_ns) differs
* from the divider's by a few %; the network seen from VOUT is the same as the divider's,
* which tau_fit_ns (dominant pole), kick_dip_mv and tau_kick_ns (a 4 fC pull on VOUT) show.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/ref_filter.spice
.option temp=27
Vref REFS 0 dc 0.935 pwl(0 0.935 2n 0.935 2.01n 0.985)
Rsrc REFS VREF 2
Xdut VREF VOUT 0 ref_filter
Ccmp VOUT 0 18f $ stand-in for the comparator input (input-pair gate plus wiring)
* test current at VOUT: AC 1 A for the Thevenin resistance; in the transient a 4 fC pull
* out of VOUT at 14 ns (200 uA for 20 ps, the size of the input pair's gate charge at tail
* turn-on) for the kickback dip and its recovery
Itest 0 VOUT dc 0 ac 1 pwl(0 0 14n 0 14.005n -200u 14.025n -200u 14.03n 0)
.control
set num_threads=1
option noinit
save v(vout) v(vref) i(vref)
op
let vout_v = v(vout)
let dc_error_uv = (v(vout)-v(vref))*1e6
let idc_ua = -i(vref)*1e6
print vout_v dc_error_uv idc_ua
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
let tau_ns = (t63 - 2.005e-9)*1e9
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
