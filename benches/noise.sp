* noise: Lahtr's input noise, an ESTIMATE from .noise of the integrating first stage
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
* this clocked comparator is estimated (benches/noise_post.py has the method). Two circuits that
* share nothing but ground:
* A, for .noise: the first stage (first_stage) at its operating point during integration, with
*   its real input networks: the divider on INP, its VSENSE through 2 ohm from the rail source at
*   the trip point (vref/0.55 = 1.70 V, where a decision is on the edge and noise counts), and
*   the ref_filter on INN, fed from {vref} through 50 ohm; lahtr's estimated wire loads on INP
*   and INN. CLK_I is held high by an ideal source (tail on, precharge off), and the integration
*   nodes DIP and DIN by ideal sources at vmid, the middle of their fall from AVDD to the level
*   at which the latch decides (release_v, about 1.1 V at tt); at tt 1.2 V gives the same
*   estimate within 0.2 %. The output is the difference of the two drain currents, turned into
*   a voltage by current-controlled sources (1 V per A): v(out) = i(vdip) - i(vdin).
* B, for the integration time T (transient): the divider, ref_filter, clock_gen, core and
*   sr_latch as lahtr connects them, trim code 0 (every bank bit low, as trim_decode drives it),
*   the rail at {vcore} (55 mV above the trip point at the comparator), the clock through a kit
*   buf_4 from its own bench supply, starting high and falling at 0.5 ns as in the other benches,
*   FLAG into 7 fF for the flag register's input (a kit flip-flop would only add its devices to
*   the .noise listing). T runs from CLK_I's rise to the latch's decision (an output through AVDD/2).
* KLU refuses .noise in ngspice 45 (Error: Noise simulation is not (yet) supported with
* 'option KLU'), so the sparse solver is chosen explicitly.
* A uses the first stage's schematic, included here: signoff supplies the drawn core whole and
* flat, with no first_stage inside it.
.include ../circuits/first_stage.spice
.param vmid=1.45
.options sparse
* --- A: the first stage for .noise -------------------------------------------------------------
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
* --- B: the integration time, transient ----------------------------------------------------------
VTAVDD t_avdd 0 dc {vdd}
VTBENCH t_vbench 0 dc {vdd}
VTRAIL t_rail_src 0 dc {vcore}
RTRAIL t_rail_src t_vsense 2
VTREF t_vref_src 0 dc {vref}
RTREF t_vref_src t_vref 50
VTCLK t_clk_src 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
XTCLKDRV t_clk_src 0 0 t_vbench t_vbench t_clk sky130_fd_sc_hd__buf_4
XTDIV t_vsense t_inp 0 divider
XTREF t_vref t_inn 0 ref_filter
XTCK t_clk t_clk_i t_clkb_i t_avdd 0 clock_gen
VTBITS t_bits 0 dc 0
XTCORE t_inp t_inn t_clk_i t_clkb_i t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_bits t_outp t_outn t_avdd 0 core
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
