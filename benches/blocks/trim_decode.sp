* trim_decode check deck: register setup and hold, CLK fall to settled outputs, decode table.
* Run from /work/main: ngspice -b benches/blocks/trim_decode.sp
* Two copies of the block:
*  X1 (timing): all five trim pins from one source through 1 kohm each; its CLK from a kit
*     inv_2; the word 0 is taken at the falling edge at 2.5 ns and a new word (-15 = 11111, or
*     back to 0) is set up or held around the falling edge at 6.5 ns; swept by alterparam.
*  X2 (function): the trim pins from their own sources through 1 kohm, changing 1 ns into the
*     reset phase (CLK low); one code a cycle, taken on the next falling edge (2.5 + 4k ns):
*     cycles 0-4: 0, +15, -15, +8, 0 (the code changes that clk_fall_to_bits covers first),
*     cycles 5-36: codes 0 to 31 in order (T4 T3 T2 T1 T0 as a binary number).
* Output loads: bit i, 2^i unit MOS capacitors of about 1.2 fF each, plus 2 fF of wire.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/trim_decode.spice
.param vdd=1.8
.option temp=27
Vdd AVDD 0 {vdd}
Vdrv VDRV 0 {vdd} $ the clock drivers' own supply
* clocks: inverted 250 MHz pulses with 50 ps edges into kit inv_2 drivers, so that each CLK
* pin rises near 0.5 + 4k ns and falls near 2.5 + 4k ns
Vck1 CKS1 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
Xdrv1 CKS1 0 0 VDRV VDRV CLK1 sky130_fd_sc_hd__inv_2
Vck2 CKS2 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
Xdrv2 CKS2 0 0 VDRV VDRV CLK2D sky130_fd_sc_hd__inv_2
Vick2 CLK2D CLK2 0 $ ammeter: CLK pin charge of X2
Cw_clk1 CLK1 0 2f $ estimated wire load of the clock route
Cw_clk2 CLK2D 0 2f $ estimated wire load of the clock route (before the ammeter)
* --- X1, timing ---
* one data source for all five pins: v0 before ta, v1 from ta to tb, v0 after tb (50 ps edges)
.param v0=0 v1=1.8 ta=6.2n tb=100n
Vd1 D1 0 pwl(0 {v0} {ta} {v0} {ta+50p} {v1} {tb} {v1} {tb+50p} {v0})
R14 D1 U4 1k
R13 D1 U3 1k
R12 D1 U2 1k
R11 D1 U1 1k
R10 D1 U0 1k
X1 CLK1 U4 U3 U2 U1 U0 UP0 UP1 UP2 UP3 UN0 UN1 UN2 UN3 AVDD 0 trim_decode
C1p0 UP0 0 3.2f $ stand-in: 1 unit MOS capacitor + wire
C1p1 UP1 0 4.4f $ stand-in: 2 units + wire
C1p2 UP2 0 6.8f $ stand-in: 4 units + wire
C1p3 UP3 0 11.6f $ stand-in: 8 units + wire
C1n0 UN0 0 3.2f $ stand-in: 1 unit MOS capacitor + wire
C1n1 UN1 0 4.4f $ stand-in: 2 units + wire
C1n2 UN2 0 6.8f $ stand-in: 4 units + wire
C1n3 UN3 0 11.6f $ stand-in: 8 units + wire
* --- X2, function ---
Vt4 TS4 0 pwl(0n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0 83n 0 83.05n {vdd})
Vt3 TS3 0 pwl(0n 0 3n 0 3.05n {vdd} 15n {vdd} 15.05n 0 51n 0 51.05n {vdd} 83n {vdd} 83.05n 0 
+ 115n 0 115.05n {vdd})
Vt2 TS2 0 pwl(0n 0 3n 0 3.05n {vdd} 11n {vdd} 11.05n 0 35n 0 35.05n {vdd} 51n {vdd} 51.05n 0 
+ 67n 0 67.05n {vdd} 83n {vdd} 83.05n 0 99n 0 99.05n {vdd} 115n {vdd} 115.05n 0 131n 0 
+ 131.05n {vdd})
Vt1 TS1 0 pwl(0n 0 3n 0 3.05n {vdd} 11n {vdd} 11.05n 0 27n 0 27.05n {vdd} 35n {vdd} 35.05n 0 
+ 43n 0 43.05n {vdd} 51n {vdd} 51.05n 0 59n 0 59.05n {vdd} 67n {vdd} 67.05n 0 75n 0 
+ 75.05n {vdd} 83n {vdd} 83.05n 0 91n 0 91.05n {vdd} 99n {vdd} 99.05n 0 107n 0 107.05n {vdd} 
+ 115n {vdd} 115.05n 0 123n 0 123.05n {vdd} 131n {vdd} 131.05n 0 139n 0 139.05n {vdd})
Vt0 TS0 0 pwl(0n 0 3n 0 3.05n {vdd} 11n {vdd} 11.05n 0 23n 0 23.05n {vdd} 27n {vdd} 27.05n 0 
+ 31n 0 31.05n {vdd} 35n {vdd} 35.05n 0 39n 0 39.05n {vdd} 43n {vdd} 43.05n 0 47n 0 
+ 47.05n {vdd} 51n {vdd} 51.05n 0 55n 0 55.05n {vdd} 59n {vdd} 59.05n 0 63n 0 63.05n {vdd} 
+ 67n {vdd} 67.05n 0 71n 0 71.05n {vdd} 75n {vdd} 75.05n 0 79n 0 79.05n {vdd} 83n {vdd} 
+ 83.05n 0 87n 0 87.05n {vdd} 91n {vdd} 91.05n 0 95n 0 95.05n {vdd} 99n {vdd} 99.05n 0 103n 0 
+ 103.05n {vdd} 107n {vdd} 107.05n 0 111n 0 111.05n {vdd} 115n {vdd} 115.05n 0 119n 0 
+ 119.05n {vdd} 123n {vdd} 123.05n 0 127n 0 127.05n {vdd} 131n {vdd} 131.05n 0 135n 0 
+ 135.05n {vdd} 139n {vdd} 139.05n 0 143n 0 143.05n {vdd})
R24 TS4 T4 1k
R23 TS3 T3 1k
R22 TS2 T2 1k
R21 TS1 T1 1k
R20 TS0 T0A 1k
Vit0 T0A T0 0 $ ammeter: T0 pin charge of X2
X2 CLK2 T4 T3 T2 T1 T0 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 AVDD 0 trim_decode
C2p0 BP0 0 3.2f $ stand-in: 1 unit MOS capacitor + wire
C2p1 BP1 0 4.4f $ stand-in: 2 units + wire
C2p2 BP2 0 6.8f $ stand-in: 4 units + wire
C2p3 BP3 0 11.6f $ stand-in: 8 units + wire
C2n0 BN0 0 3.2f $ stand-in: 1 unit MOS capacitor + wire
C2n1 BN1 0 4.4f $ stand-in: 2 units + wire
C2n2 BN2 0 6.8f $ stand-in: 4 units + wire
C2n3 BN3 0 11.6f $ stand-in: 8 units + wire
.control
set num_threads=1
option noinit
*
* ---- function: decode table and CLK fall to settled outputs (X2) ----
save i(vick2) i(vit0) v(avdd) v(clk2) v(bp0) v(bp1) v(bp2) v(bp3) v(bn0) v(bn1) v(bn2) v(bn3)
tran 1p 149n 0 10p
let vh = 0
meas tran vh find v(avdd) at=1n
let vh50 = 0.5*vh
let vh10 = 0.1*vh
let vh90 = 0.9*vh
set vdd_v = "$&vh"
let codes = vector(37)
let codes[1] = 15
let codes[2] = 31
let codes[3] = 8
let codes[4] = 0
let k = 5
while k < 37
  let codes[k] = k - 5
  let k = k + 1
end
let decode_errors = 0
let settle_max = -1
let k = 0
while k < 37
  let c = codes[k]
  let sgn = floor(c/16)
  let mag = c - 16*sgn
  * falling CLK edge that takes code k
  let tf = -1
  let tw0 = 4e-9*k + 2e-9
  let tw1 = 4e-9*k + 3e-9
  meas tran tf when v(clk2)=$&vh50 fall=1 from=$&tw0 to=$&tw1
  if tf < 0
    let decode_errors = decode_errors + 100
  end
  let tend = tf + 1.9e-9
  let tsmp = 4e-9*k + 4.3e-9
  let settle = 0
  let i = 0
  while i < 8
    if i < 4
      let bit = floor(mag/(2^i)) - 2*floor(mag/(2^(i+1)))
      let want = bit*sgn
    else
      let bit = floor(mag/(2^(i-4))) - 2*floor(mag/(2^(i-3)))
      let want = bit*(1-sgn)
    end
    if i = 0
      let vs = 0
      meas tran vs find v(bp0) at=$&tsmp
    end
    if i = 1
      let vs = 0
      meas tran vs find v(bp1) at=$&tsmp
    end
    if i = 2
      let vs = 0
      meas tran vs find v(bp2) at=$&tsmp
    end
    if i = 3
      let vs = 0
      meas tran vs find v(bp3) at=$&tsmp
    end
    if i = 4
      let vs = 0
      meas tran vs find v(bn0) at=$&tsmp
    end
    if i = 5
      let vs = 0
      meas tran vs find v(bn1) at=$&tsmp
    end
    if i = 6
      let vs = 0
      meas tran vs find v(bn2) at=$&tsmp
    end
    if i = 7
      let vs = 0
      meas tran vs find v(bn3) at=$&tsmp
    end
    * a wrong level, or one that is not within 10 % of its rail, is an error
    if want = 1
      if vs < vh90
        let decode_errors = decode_errors + 1
      end
      let thr = vh90
    else
      if vs > vh10
        let decode_errors = decode_errors + 1
      end
      let thr = vh10
    end
    * settled: the last crossing of the 10 % band edge of the final level after the edge
    * (an output that does not move has no crossing: meas then reports 'out of interval'
    * and tx stays -1, which counts as settled at the edge)
    let tx = -1
    if i = 0
      meas tran tx when v(bp0)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 1
      meas tran tx when v(bp1)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 2
      meas tran tx when v(bp2)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 3
      meas tran tx when v(bp3)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 4
      meas tran tx when v(bn0)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 5
      meas tran tx when v(bn1)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 6
      meas tran tx when v(bn2)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if i = 7
      meas tran tx when v(bn3)=$&thr cross=LAST from=$&tf to=$&tend
    end
    if tx > 0
      if tx - tf > settle
        let settle = tx - tf
      end
    end
    let i = i + 1
  end
  if settle > settle_max
    let settle_max = settle
  end
  let k = k + 1
end
let codes_checked = 37
let clk_fall_to_bits_ps = settle_max*1e12
print decode_errors codes_checked clk_fall_to_bits_ps
* input capacitance: charge over a rising edge of T0 (at 3 ns) and of CLK (near 4.5 ns)
let q = 0
meas tran q integ i(vit0) from=2.9n to=3.9n
let cin_trim_ff = q/vh*1e15
meas tran q integ i(vick2) from=4.2n to=5.2n
let cin_clk_ff = q/vh*1e15
print cin_trim_ff cin_clk_ff
*
* ---- register setup and hold (X1), by bisection to 3 ps ----
* kind 0 (setup): X1's word changes s before the falling CLK edge near 6.5 ns;
* kind 1 (hold): the new word is set at 4 ns and returns to the old word h after that edge.
* A run passes when X1's outputs show the new word 1.8 ns after the edge, within 10 % of the
* rails. Directions: dir 0, word 0 -> -15 (data rising); dir 1, word -15 -> 0 (falling).
* The figures are the measured pin-to-pin times (T0 pin 50 % to CLK pin 50 %) of the last
* passing run, worst over both directions; each bracket's ends are checked first (the wide
* end must pass, the narrow end must fail), else sweep_ok = 0.
save v(avdd) v(clk1) v(u0) v(up0) v(up1) v(up2) v(up3) v(un0) v(un1) v(un2) v(un3)
set sweep_ok = 1
set setup_worst = -1
set hold_worst = -1
foreach kind 0 1
  foreach dir 0 1
    if $kind = 0
      set lo = -300e-12
      set hi = 400e-12
    else
      set lo = -300e-12
      set hi = 300e-12
    end
    set best = -1
    foreach it 1 2 3 4 5 6 7 8 9 10
      if $it = 1
        set x = $hi
      end
      if $it = 2
        set x = $lo
      end
      if $it > 2
        let xv = ($lo + $hi)/2
        set x = "$&xv"
      end
      if $kind = 0
        let ta = 6.475e-9 - $x
        let tb = 100e-9
      else
        let ta = 4e-9
        let tb = 6.475e-9 + $x
      end
      let ta2 = ta + 50e-12
      let tb2 = tb + 50e-12
      if $dir = 0
        alter @vd1[pwl] = [ 0 0 $&ta 0 $&ta2 $vdd_v $&tb $vdd_v $&tb2 0 ]
      else
        alter @vd1[pwl] = [ 0 $vdd_v $&ta $vdd_v $&ta2 0 $&tb 0 $&tb2 $vdd_v ]
      end
      tran 1p 8.5n 0 10p
      let h50 = 0.5*$vdd_v
      let tcf = -1
      let tdat = -1
      meas tran tcf when v(clk1)=$&h50 fall=1 from=6n to=7n
      if $kind = 0
        meas tran tdat when v(u0)=$&h50 cross=1 from=5.5n to=8n
        let tmeas = tcf - tdat
      else
        meas tran tdat when v(u0)=$&h50 cross=1 from=5n to=8n
        let tmeas = tdat - tcf
      end
      let pmin = 0
      let pmax = 0
      let nmax = 0
      let m = 0
      meas tran m min v(up0) from=8.3n to=8.5n
      let pmin = m
      meas tran m min v(up1) from=8.3n to=8.5n
      let pmin = min(pmin, m)
      meas tran m min v(up2) from=8.3n to=8.5n
      let pmin = min(pmin, m)
      meas tran m min v(up3) from=8.3n to=8.5n
      let pmin = min(pmin, m)
      meas tran m max v(up0) from=8.3n to=8.5n
      let pmax = m
      meas tran m max v(up1) from=8.3n to=8.5n
      let pmax = max(pmax, m)
      meas tran m max v(up2) from=8.3n to=8.5n
      let pmax = max(pmax, m)
      meas tran m max v(up3) from=8.3n to=8.5n
      let pmax = max(pmax, m)
      meas tran m max v(un0) from=8.3n to=8.5n
      let nmax = m
      meas tran m max v(un1) from=8.3n to=8.5n
      let nmax = max(nmax, m)
      meas tran m max v(un2) from=8.3n to=8.5n
      let nmax = max(nmax, m)
      meas tran m max v(un3) from=8.3n to=8.5n
      let nmax = max(nmax, m)
      if $dir = 0
        let ok = (pmin gt 0.9*$vdd_v)*(nmax lt 0.1*$vdd_v)
      else
        let ok = (pmax lt 0.1*$vdd_v)*(nmax lt 0.1*$vdd_v)
      end
      let ok = ok*(tcf gt 0)*(tdat gt 0)
      if $it = 1
        if ok = 0
          set sweep_ok = 0
        end
      end
      if $it = 2
        if ok = 1
          set sweep_ok = 0
        end
      end
      if $it > 2
        if ok = 1
          set hi = $x
          set best = "$&tmeas"
        else
          set lo = $x
        end
      end
      destroy
    end
    echo "kind $kind (0 setup, 1 hold) dir $dir: last pass at $best s, bracket $lo to $hi s"
    if $best = -1
      set sweep_ok = 0
    end
    if $kind = 0
      let bw = max($setup_worst, $best)
      set setup_worst = "$&bw"
    else
      let bw = max($hold_worst, $best)
      set hold_worst = "$&bw"
    end
  end
end
let setup_ps = $setup_worst*1e12
let hold_ps = $hold_worst*1e12
let sweep_ok = $sweep_ok
print setup_ps hold_ps sweep_ok
.endc
.end
