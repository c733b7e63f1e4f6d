* trim_decode check deck
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/clock_gen.spice
.include circuits/trim_decode.spice
.include circuits/trim_array.spice
.param vdd=1.8
.option temp=27

* SUPPLIES
Vtd AVDD_TD 0 {vdd} $ the block
Vck AVDD_CK 0 {vdd} $ its clock_gen
Vref AVDD_REF 0 {vdd} $ a second clock_gen without the block, for the power the block draws through the clock lines
Vdi DI 0 {vdd} $ the trim units' gates, as the precharged integration nodes hold them in the reset phase

* CLOCK
* The pin rises at 0.5 + 4k ns and falls at 2.5 + 4k ns (50 % points).
Vclk CLK_SRC 0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 4n)
Rclk CLK_SRC CLK 100
Vmclk CLK CLK_TD 0 $ ammeter: the block's CLK input
Xck CLK CLK_I CLKB_I AVDD_CK 0 clock_gen
Xref CLK CLK_I_REF CLKB_I_REF AVDD_REF 0 clock_gen
Vmclki CLK_I CLK_I_TD 0 $ ammeter: charge taken from CLK_I
Vmclkbi CLKB_I CLKB_I_TD 0 $ ammeter: the block's CLKB_I input
Cl_clki CLK_I 0 12f $ stand-in for the core's gate loads on CLK_I
Cl_clkbi CLKB_I 0 8f $ stand-in for the core's gate load on CLKB_I
Cw_clki CLK_I 0 3f $ lahtr's estimated wire load
Cw_clkbi CLKB_I 0 2f $ lahtr's estimated wire load
Cl_clki_ref CLK_I_REF 0 12f
Cl_clkbi_ref CLKB_I_REF 0 8f
Cw_clki_ref CLK_I_REF 0 3f
Cw_clkbi_ref CLKB_I_REF 0 2f

* TRIM AND SPLIT PINS
* Each pin through 1 kohm; the control section writes the waveforms. Pin 5 is SPLITP, pin 6 SPLITN.
Vt6 S6 0 pwl(0 0)
Vt5 S5 0 pwl(0 0)
Vt4 S4 0 pwl(0 0)
Vt3 S3 0 pwl(0 0)
Vt2 S2 0 pwl(0 0)
Vt1 S1 0 pwl(0 0)
Vt0 S0 0 pwl(0 0)
Rt6 S6 T6 1k
Rt5 S5 T5 1k
Rt4 S4 T4 1k
Rt3 S3 T3 1k
Rt2 S2 T2 1k
Rt1 S1 T1 1k
Rt0 S0 T0 1k
Vmt0 T0 T0_TD 0 $ ammeter: the T0 pin

* BLOCK AND BANKS
XTD CLK_TD CLK_I_TD CLKB_I_TD T4 T3 T2 T1 T0_TD T5 T6 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN AVDD_TD 0 trim_decode
Xbp DI BP0 BP1 BP2 BP3 SP 0 trim_array
Xbn DI BN0 BN1 BN2 BN3 SN 0 trim_array
Cw_bp0 BP0 0 2f $ estimated wire load of the bit line
Cw_bp1 BP1 0 2f $ estimated wire load of the bit line
Cw_bp2 BP2 0 2f $ estimated wire load of the bit line
Cw_bp3 BP3 0 2f $ estimated wire load of the bit line
Cw_bn0 BN0 0 2f $ estimated wire load of the bit line
Cw_bn1 BN1 0 2f $ estimated wire load of the bit line
Cw_bn2 BN2 0 2f $ estimated wire load of the bit line
Cw_bn3 BN3 0 2f $ estimated wire load of the bit line
Cw_sp SP 0 2f $ estimated wire load of the bit line
Cw_sn SN 0 2f $ estimated wire load of the bit line

.control
set num_threads=1
option noinit
let vh = @vtd[dc]
let vh50 = 0.5*vh
let vh10 = 0.1*vh
let vh90 = 0.9*vh
set vdd_v = "$&vh"

* CODE SCHEDULE
* Word k (T6 T5 T4 T3 T2 T1 T0 as a binary number) is taken at the fall 2.5 + 4k ns. Words 1-36
* are set 1 ns after the fall before (1 ns before the rise): 15, 31, 8, 0, then 0 to 31 in order
* with the split pins counting 0 to 3 beside them. Word 37 (0) is set 50 ps before the rise at
* 148.5 ns and word 38 (127) 50 ps after the rise at 152.5 ns; neither may reach the bit lines
* before its fall. Word 38 then stays for the power.
let ncode = 39
let codes = vector(ncode)
let tch = vector(ncode)
let codes[1] = 15
let codes[2] = 31
let codes[3] = 8
let codes[4] = 0
let k = 1
while k < 37
  if k > 4
    let codes[k] = k - 5 + 32*(k - 5 - 4*floor((k - 5)/4))
  end
  let tch[k] = 4e-9*k - 0.5e-9
  let k = k + 1
end
let codes[37] = 0
let tch[37] = 0.5e-9 + 4e-9*37 - 50e-12
let codes[38] = 127
let tch[38] = 0.5e-9 + 4e-9*38 + 50e-12

* pin waveforms: 100 ps edges centred on the change times
let b = 0
while b < 7
  let n = 1
  let k = 1
  while k < ncode
    let now = floor(codes[k]/2^b) - 2*floor(codes[k]/2^(b+1))
    let before = floor(codes[k-1]/2^b) - 2*floor(codes[k-1]/2^(b+1))
    if now <> before
      let n = n + 1
    end
    let k = k + 1
  end
  let pw = vector(4*n - 2)
  let pw[1] = vh*(floor(codes[0]/2^b) - 2*floor(codes[0]/2^(b+1)))
  let j = 2
  let k = 1
  while k < ncode
    let now = floor(codes[k]/2^b) - 2*floor(codes[k]/2^(b+1))
    let before = floor(codes[k-1]/2^b) - 2*floor(codes[k-1]/2^(b+1))
    if now <> before
      let pw[j] = tch[k] - 50e-12
      let pw[j+1] = vh*before
      let pw[j+2] = tch[k] + 50e-12
      let pw[j+3] = vh*now
      let j = j + 4
    end
    let k = k + 1
  end
  if b = 0
    alter @vt0[pwl] = pw
  end
  if b = 1
    alter @vt1[pwl] = pw
  end
  if b = 2
    alter @vt2[pwl] = pw
  end
  if b = 3
    alter @vt3[pwl] = pw
  end
  if b = 4
    alter @vt4[pwl] = pw
  end
  if b = 5
    alter @vt5[pwl] = pw
  end
  if b = 6
    alter @vt6[pwl] = pw
  end
  let b = b + 1
end

* FUNCTION RUN
save v(clk) v(t0) v(bp0) v(bp1) v(bp2) v(bp3) v(bn0) v(bn1) v(bn2) v(bn3) v(sp) v(sn) i(vtd) i(vck) i(vref) i(vmclk) i(vmclki) i(vmclkbi) i(vmt0)
tran 1p 163.6n 0 10p

* decode table and settling: each line must sit within 10 % of its rail 1.8 ns after the fall
* that takes its word; the settling time is the last crossing of that band's edge after the fall
let decode_errors = 0
let settle_max = 0
let k = 0
while k < ncode
  let c = codes[k] - 32*floor(codes[k]/32)
  let split = floor(codes[k]/32)
  let sign = floor(c/16)
  let mag = c - 16*sign
  let tf = -1
  let tw0 = 4e-9*k + 2.2e-9
  let tw1 = 4e-9*k + 2.8e-9
  meas tran tf when v(clk)=$&vh50 fall=1 from=$&tw0 to=$&tw1
  if tf < 0
    let decode_errors = decode_errors + 100
  end
  let tsmp = tf + 1.8e-9
  let tend = tf + 1.9e-9
  let i = 0
  foreach line bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn
    if i < 4
      let bit = floor(mag/2^i) - 2*floor(mag/2^(i+1))
      let want = bit*sign
    end
    if i > 3
      let bit = floor(mag/2^(i-4)) - 2*floor(mag/2^(i-3))
      let want = bit*(1 - sign)
    end
    if i > 7
      let want = floor(split/2^(i-8)) - 2*floor(split/2^(i-7))
    end
    let vs = -1
    meas tran vs find v($line) at=$&tsmp
    if want = 1
      let thr = vh90
      if vs < vh90
        let decode_errors = decode_errors + 1
      end
    else
      let thr = vh10
      if vs > vh10
        let decode_errors = decode_errors + 1
      end
      if vs < -0.5
        let decode_errors = decode_errors + 1
      end
    end
    * a line that does not cross the band edge leaves tx at -1: settled at the edge
    let tx = -1
    meas tran tx when v($line)=$&thr cross=LAST from=$&tf to=$&tend
    if tx > 0
      if tx - tf > settle_max
        let settle_max = tx - tf
      end
    end
    let i = i + 1
  end
  let k = k + 1
end
let codes_checked = ncode
let clk_fall_to_bits_ps = settle_max*1e12
print decode_errors codes_checked clk_fall_to_bits_ps

* late changes: from the pin change to the next fall every line keeps the word before
let late_change_errors = 0
let t_before = -1
let t_after = -1
let r_before = -1
let r_after = -1
meas tran t_before when v(t0)=$&vh50 fall=1 from=148.2n to=148.8n
meas tran r_before when v(clk)=$&vh50 rise=1 from=148.2n to=148.8n
meas tran t_after when v(t0)=$&vh50 rise=1 from=152.2n to=152.8n
meas tran r_after when v(clk)=$&vh50 rise=1 from=152.2n to=152.8n
let late_before_ps = (t_before - r_before)*1e12
let late_after_ps = (t_after - r_after)*1e12
let f37 = -1
let f38 = -1
meas tran f37 when v(clk)=$&vh50 fall=1 from=150.2n to=150.8n
meas tran f38 when v(clk)=$&vh50 fall=1 from=154.2n to=154.8n
let missing = (t_before lt 0) + (t_after lt 0) + (r_before lt 0) + (r_after lt 0) + (f37 lt 0) + (f38 lt 0)
if missing > 0
  let late_change_errors = 100
end
let w0 = t_before - 50e-12
let i = 0
foreach line bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn
  let lo = -1
  let hi = -1
  meas tran lo min v($line) from=$&w0 to=$&f37
  meas tran hi max v($line) from=$&w0 to=$&f37
  if i < 4
    let late_change_errors = late_change_errors + (lo lt vh90)
  end
  if i > 3
    if i < 8
      let late_change_errors = late_change_errors + (hi gt vh10)
    else
      let late_change_errors = late_change_errors + (lo lt vh90)
    end
  end
  let hi = -1
  meas tran hi max v($line) from=$&t_after to=$&f38
  let late_change_errors = late_change_errors + (hi gt vh10)
  let i = i + 1
end
print late_change_errors late_before_ps late_after_ps

* power with word 38 static: two whole cycles; the block's own supply, and the rise of its
* clock_gen's supply over the reference copy (the pulse is charged from CLK_I)
let ia = 0
let ib = 0
let ic = 0
meas tran ia avg i(vtd) from=155.5n to=163.5n
meas tran ib avg i(vck) from=155.5n to=163.5n
meas tran ic avg i(vref) from=155.5n to=163.5n
let block_supply_uw = -ia*vh*1e6
let clock_lines_uw = -(ib - ic)*vh*1e6
let power_uw = block_supply_uw + clock_lines_uw
print block_supply_uw clock_lines_uw power_uw

* loads on the pins and clock lines: charge over one edge (for CLK the larger of its two edges,
* the fall, when the pulse PMOS turns on), and CLK_I's charge per cycle
let q = 0
meas tran q integ i(vmclk) from=156.3n to=157.3n
let qr = q
meas tran q integ i(vmclk) from=158.3n to=159.3n
let cin_clk_ff = max(qr, -q)/vh*1e15
meas tran q integ i(vmclkbi) from=158.3n to=159.3n
let cin_clkb_i_ff = q/vh*1e15
meas tran q integ i(vmclki) from=155.5n to=159.5n
let clk_i_charge_fc = q*1e15
meas tran q integ i(vmt0) from=23.3n to=24.3n
let cin_trim_ff = q/vh*1e15
print cin_clk_ff cin_clkb_i_ff clk_i_charge_fc cin_trim_ff
destroy all

* SETUP AND HOLD
* Word 0 is taken at the fall at 2.5 ns; a group of pins changes together around the fall at
* 6.5 ns, the five TRIM pins (group 0) or the two split pins (group 1), the others held at 0.
* Setup (kind 0): the new word arrives x before that fall. Hold (kind 1): the new word arrives
* at 4 ns and goes back x after the fall. A run passes when the lines show the new word 1.8 ns
* after the fall. Directions: from all 0 to all 1 (dir 0) and back (dir 1). Bisection to about
* 3 ps; the figure is the last passing pin-to-pin time (T0 or T5 50 % to CLK 50 %), worst of
* both directions. Each bracket's ends are checked first (the wide end must pass, the narrow
* end must fail), else sweep_ok = 0.
save v(clk) v(t0) v(t5) v(bp0) v(bp1) v(bp2) v(bp3) v(bn0) v(bn1) v(bn2) v(bn3) v(sp) v(sn)
set sweep_ok = 1
set setup_worst = -1
set hold_worst = -1
set split_setup_worst = -1
set split_hold_worst = -1
let pz = vector(2)*0
foreach group 0 1
foreach kind 0 1
  foreach dir 0 1
    set lo = -300e-12
    if $kind = 0
      set hi = 400e-12
    else
      set hi = 600e-12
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
        let ta = 6.5e-9 - $x
        let tb = 100e-9
      else
        let ta = 4e-9
        let tb = 6.5e-9 + $x
      end
      let pw = vector(10)
      let pw[2] = ta - 50e-12
      let pw[4] = ta + 50e-12
      let pw[6] = tb - 50e-12
      let pw[8] = tb + 50e-12
      let pw[1] = vh*$dir
      let pw[3] = vh*$dir
      let pw[5] = vh*(1 - $dir)
      let pw[7] = vh*(1 - $dir)
      let pw[9] = vh*$dir
      if $group = 0
        alter @vt0[pwl] = pw
        alter @vt1[pwl] = pw
        alter @vt2[pwl] = pw
        alter @vt3[pwl] = pw
        alter @vt4[pwl] = pw
        alter @vt5[pwl] = pz
        alter @vt6[pwl] = pz
        set pin = t0
      else
        alter @vt0[pwl] = pz
        alter @vt1[pwl] = pz
        alter @vt2[pwl] = pz
        alter @vt3[pwl] = pz
        alter @vt4[pwl] = pz
        alter @vt5[pwl] = pw
        alter @vt6[pwl] = pw
        set pin = t5
      end
      tran 1p 8.5n 0 10p
      let tcf = -1
      let tdat = -1
      meas tran tcf when v(clk)=$&vh50 fall=1 from=6n to=7n
      if $kind = 0
        meas tran tdat when v($pin)=$&vh50 cross=1 from=5.5n to=8n
        let tmeas = tcf - tdat
      else
        meas tran tdat when v($pin)=$&vh50 cross=1 from=5n to=8n
        let tmeas = tdat - tcf
      end
      * high: the lines the new word raises; low: all the others
      let hmin = 2*vh
      let hmax = -1
      let lmax = -1
      let lmin = 2*vh
      foreach line bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 sp sn
        let m = 0
        meas tran m min v($line) from=8.3n to=8.5n
        let mlo = m
        meas tran m max v($line) from=8.3n to=8.5n
        set raised = 0
        if $group = 0
          if $line = bp0
            set raised = 1
          end
          if $line = bp1
            set raised = 1
          end
          if $line = bp2
            set raised = 1
          end
          if $line = bp3
            set raised = 1
          end
        else
          if $line = sp
            set raised = 1
          end
          if $line = sn
            set raised = 1
          end
        end
        if $raised = 1
          let hmin = min(hmin, mlo)
          let hmax = max(hmax, m)
        else
          let lmax = max(lmax, m)
          let lmin = min(lmin, mlo)
        end
      end
      if $dir = 0
        let ok = (hmin gt vh90)*(lmax lt vh10)*(lmin gt -0.5)
      else
        let ok = (hmax lt vh10)*(hmin gt -0.5)*(lmax lt vh10)*(lmin gt -0.5)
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
      destroy all
    end
    echo "group $group (0 trim, 1 split) kind $kind (0 setup, 1 hold) dir $dir: last pass at $best s, bracket $lo to $hi s"
    if $best = -1
      set sweep_ok = 0
    else
      if $kind = 0
        let bw = max($setup_worst, $best)
        set setup_worst = "$&bw"
        if $group = 1
          let bw = max($split_setup_worst, $best)
          set split_setup_worst = "$&bw"
        end
      else
        let bw = max($hold_worst, $best)
        set hold_worst = "$&bw"
        if $group = 1
          let bw = max($split_hold_worst, $best)
          set split_hold_worst = "$&bw"
        end
      end
    end
  end
end
end
let setup_ps = $setup_worst*1e12
let hold_ps = $hold_worst*1e12
let split_setup_ps = $split_setup_worst*1e12
let split_hold_ps = $split_hold_worst*1e12
let sweep_ok = $sweep_ok
print setup_ps hold_ps split_setup_ps split_hold_ps sweep_ok
.endc
.end
