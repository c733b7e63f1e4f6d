* Lahtr noise bench, an estimate from .noise
* A uses the first stage alone: signoff supplies the drawn core whole and flat
.include ../circuits/first_stage.spice
.param vmid=1.45
* KLU refuses .noise in ngspice 45, so the sparse solver is chosen
.options sparse
* A: the first stage at its integration operating point, integration nodes held at vmid, for .noise
VRAIL rail_src 0 dc {vref/0.55} ac 1
RRAIL rail_src vsense 2
VREFS vref_src 0 dc {vref}
RREF vref_src vref 50
XDIV vsense inp 0 divider
XREF vref inn 0 ref_filter
Cw_inp inp 0 1.5f $ lahtr's estimated wire load on INP
Cw_inn inn 0 1.5f $ lahtr's estimated wire load on INN
VAVDD avdd 0 dc {vdd}
VCLKI clk_i 0 dc {vdd}
VDIP dip 0 dc {vmid}
VDIN din 0 dc {vmid}
XFS inp inn clk_i dip din avdd 0 first_stage
HP outp 0 VDIP 1
HN out outp VDIN -1
* B: the detector as lahtr connects it, for the integration time
VTAVDD t_avdd 0 dc {vdd}
VTRAIL t_rail_src 0 dc {vcore}
RTRAIL t_rail_src t_vsense 2
VTREF t_vref_src 0 dc {vref}
RTREF t_vref_src t_vref 50
VTCLK t_clk_src 0 pulse({vdd} 0 0.5n 60p 60p 1.94n 4n)
RTCLK t_clk_src t_clk 100
XTDIV t_vsense t_inp 0 divider
XTREF t_vref t_inn 0 ref_filter
XTCK t_clk t_clk_i t_clkb_i t_avdd 0 clock_gen
VTBITS t_bits 0 dc 0
XTCORE t_inp t_inn t_clk_i t_clkb_i t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_outp t_outn t_avdd 0 core
XTSR t_outn t_outp t_flag t_avdd 0 sr_latch
Ct_flag t_flag 0 7f $ the flag register's D input and wire (sr_latch's own estimate)
Cw_tinp t_inp 0 1.5f $ lahtr's estimated wire loads
Cw_tinn t_inn 0 1.5f
Cw_tclki t_clk_i 0 3f
Cw_tclkbi t_clkb_i 0 2f
Cw_toutp t_outp 0 1.5f
Cw_toutn t_outn 0 1.5f
.control
set num_threads=1
noise v(out) vrail dec 10 1k 100g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
* a .save line would leave .noise with no data: the transient's vectors are chosen here
save v(t_clk_i) v(t_outp) v(t_outn) v(xtcore.dip) v(xtcore.din)
tran 2p 11.5n
wrdata tint.txt v(t_clk_i) v(t_outp) v(t_outn) v(xtcore.dip) v(xtcore.din)
.endc
.end
