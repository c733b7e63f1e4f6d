* sr_latch check deck: S/R to FLAG delays, input capacitance of S and R, hold with S = R = 0.
* Run from /work/main: ngspice -b benches/blocks/sr_latch.sp
* S and R come from sources with 75 ps (0-100 %, about 60 ps 10-90 %) rising edges through
* 1 kohm, as the comparator's latch outputs: both low in the reset phase, one of them high for
* 1.5 ns in each evaluation, or neither (a hold cycle). FLAG drives the D input of a kit
* sky130_fd_sc_hd__dfxtp_1 plus 5 fF of wire.
* Cycles (4 ns, evaluation edge at 0.5 ns + 4k ns):
*   k:     0    1    2     3     4     5    6     7     8
*   input  S    S    R     R     none  S    none  R     S
*   FLAG   1    1    0     0     0     1    1     0     1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/sr_latch.spice
.param vdd=1.8
.option temp=27
.param tr=75p
Vdd AVDD 0 {vdd}
Vreg VREG 0 {vdd} $ the flag register's own supply, kept out of the block current
Vsrc SSRC 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd} 2n {vdd} {2n+tr} 0
+ 4.5n 0 {4.5n+tr} {vdd} 6n {vdd} {6n+tr} 0
+ 20.5n 0 {20.5n+tr} {vdd} 22n {vdd} {22n+tr} 0
+ 32.5n 0 {32.5n+tr} {vdd} 34n {vdd} {34n+tr} 0)
Vrsrc RSRC 0 pwl(0 0 8.5n 0 {8.5n+tr} {vdd} 10n {vdd} {10n+tr} 0
+ 12.5n 0 {12.5n+tr} {vdd} 14n {vdd} {14n+tr} 0
+ 28.5n 0 {28.5n+tr} {vdd} 30n {vdd} {30n+tr} 0)
Rs SSRC SA 1k
Rr RSRC RA 1k
* ammeters for the input charge
Vis SA S 0
Vir RA R 0
Xdut S R FLAG AVDD 0 sr_latch
* next stage: the flag register's D input and the wire to it
Cw_flag FLAG 0 5f $ estimated wire load of the route to the flag register
Vck CKR 0 pulse(0 {vdd} 0.25n 50p 50p 1.95n 4n)
Xreg CKR FLAG 0 0 VREG VREG QREG sky130_fd_sc_hd__dfxtp_1
* defined start: FLAG low (the real block starts in either state; the first decision sets it)
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.sb)={vdd} v(xdut.rb)={vdd} v(flag)=0
.control
set num_threads=1
option noinit
save v(s) v(r) v(flag) v(avdd) i(vis) i(vir) i(vdd)
tran 1p 37n uic
let vh = 0
meas tran vh find v(avdd) at=1n
let vh50 = 0.5*vh
* delays, input 50 % to FLAG 50 %, on every edge that moves FLAG
let ts0 = -1
let tf0 = -1
let ts5 = -1
let tf5 = -1
let ts8 = -1
let tf8 = -1
let tr2 = -1
let tg2 = -1
let tr7 = -1
let tg7 = -1
meas tran ts0 when v(s)=$&vh50 rise=1 from=0.3n to=4n
meas tran tf0 when v(flag)=$&vh50 rise=1 from=0.3n to=4n
meas tran ts5 when v(s)=$&vh50 rise=1 from=20n to=24n
meas tran tf5 when v(flag)=$&vh50 rise=1 from=20n to=24n
meas tran ts8 when v(s)=$&vh50 rise=1 from=32n to=36n
meas tran tf8 when v(flag)=$&vh50 rise=1 from=32n to=36n
meas tran tr2 when v(r)=$&vh50 rise=1 from=8n to=12n
meas tran tg2 when v(flag)=$&vh50 fall=1 from=8n to=12n
meas tran tr7 when v(r)=$&vh50 rise=1 from=28n to=32n
meas tran tg7 when v(flag)=$&vh50 fall=1 from=28n to=32n
let meas_ok = (ts0 gt 0)*(tf0 gt 0)*(ts5 gt 0)*(tf5 gt 0)*(ts8 gt 0)*(tf8 gt 0)*(tr2 gt 0)*(tg2 gt 0)*(tr7 gt 0)*(tg7 gt 0)
print meas_ok
let d_s = vector(3)
let d_s[0] = tf0-ts0
let d_s[1] = tf5-ts5
let d_s[2] = tf8-ts8
let d_r = vector(2)
let d_r[0] = tg2-tr2
let d_r[1] = tg7-tr7
let s_to_flag_ps = vecmax(d_s)*1e12
let r_to_flag_ps = vecmax(d_r)*1e12
print s_to_flag_ps r_to_flag_ps
* FLAG edges (10-90 %) into its load
let vh10 = 0.1*vh
let vh90 = 0.9*vh
let ta = -1
let tb = -1
meas tran ta when v(flag)=$&vh10 rise=1 from=0.3n to=4n
meas tran tb when v(flag)=$&vh90 rise=1 from=0.3n to=4n
let flag_rise_ps = (tb-ta)*1e12
meas tran ta when v(flag)=$&vh90 fall=1 from=8n to=12n
meas tran tb when v(flag)=$&vh10 fall=1 from=8n to=12n
let flag_fall_ps = (tb-ta)*1e12
print flag_rise_ps flag_fall_ps
* input capacitance: charge into S or R over its rising edge (on an edge that switches the
* latch, and on one that does not), divided by the swing
let q = 0
meas tran q integ i(vis) from=0.4n to=1.4n
let cin_s_ff = q/vh*1e15
meas tran q integ i(vis) from=4.4n to=5.4n
let cin_s_noswitch_ff = q/vh*1e15
meas tran q integ i(vir) from=8.4n to=9.4n
let cin_r_ff = q/vh*1e15
meas tran q integ i(vir) from=12.4n to=13.4n
let cin_r_noswitch_ff = q/vh*1e15
print cin_s_ff cin_r_ff cin_s_noswitch_ff cin_r_noswitch_ff
* hold: FLAG at the end of every cycle as expected, and within 10 % of its rail through
* every reset phase and hold cycle (S = R = 0), from 2.4 ns after the evaluation edge to the
* next one
let expect = vector(9)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 0
let expect[3] = 0
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
let expect[7] = 0
let expect[8] = 1
let hold_ok = 1
let k = 0
while k < 9
  let ta = 4e-9*k + 2.4e-9
  let tb = 4e-9*k + 4.4e-9
  let vmin = -1
  let vmax = -1
  meas tran vmin min v(flag) from=$&ta to=$&tb
  meas tran vmax max v(flag) from=$&ta to=$&tb
  if expect[k] = 1
    if vmin < vh90
      let hold_ok = 0
    end
  else
    if vmax > vh10
      let hold_ok = 0
    end
    if vmax < 0
      let hold_ok = 0
    end
  end
  let k = k + 1
end
print hold_ok
* average AVDD current of the block over the 36 ns of the pattern (nine cycles, five FLAG edges)
let iavg = 0
meas tran iavg avg i(vdd) from=0.2n to=36.2n
let iavg_ua = -iavg*1e6
print iavg_ua
.endc
.end
