* clock_gen: the two clock phases of the comparator core from the CLK pin.
* CLK_I (same polarity as CLK) drives the first stage's clocked NMOS tail and its two PMOS
* precharge gates (about 12 fF); CLKB_I (inverted) drives the latch's PMOS tail (about 8 fF).
* On CLK's rise CLKB_I must fall together with CLK_I's rise (within 30 ps), so that the latch
* tail opens as the integration starts.
*   CLK -> I1 -> N1 -> TG -> N2T -> I3T -> CLK_I      two inversions and a transmission gate
*   CLK -> I1 -> N1 -> I2B -> N2B -> I3B -> CLKB_I    three inversions
* Parity: CLKB_I needs one inversion more than CLK_I. The shorter path gets an always-on
* transmission gate standing for the missing inverter delay, rather than a mismatch in
* sizing: the gate's N and P conduct in parallel, so its delay tracks the inverter's it
* replaces over process, supply and temperature (skew 10-18 ps at tt, ss -20 C 1.71 V,
* ff 105 C 1.89 V, sf and fs), whereas a two-against-three-inverter path matched by sizing
* alone holds its balance only at one corner.
* The pin sees one inverter input (I1, 3 um of gate, about 3.8 fF). Three stages after the pin
* are the least that both polarities allow behind one small pin inverter.
* Sizes in um, l = 0.15 (fastest); PMOS twice the NMOS width for equal edges unless noted.
.subckt clock_gen CLK CLK_I CLKB_I AVDD AVSS
* I1: the only load on the pin; sized to drive the TG + I3T and I2B (fanout about 4).
XMN1 N1 CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin inverter
XMP1 N1 CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin inverter
* TG: always on (NMOS gate on AVDD, PMOS gate on AVSS); 0.8/1.6 sets CLKB_I's fall 12 ps
* after CLK_I's rise at tt (wider: CLK_I earlier; narrower: later).
XMNTG N2T AVDD N1 AVSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ delay-matching TG
XMPTG N2T AVSS N1 AVDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ delay-matching TG
* I3T: CLK_I driver, 13 fF; PMOS 3x the NMOS: the rising edge starts the integration (56 ps
* 10-90 % at tt); the falling edge (precharge) is not time-critical.
XMN3T CLK_I N2T AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ CLK_I driver
XMP3T CLK_I N2T AVDD AVDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ CLK_I driver, rising edge
* I2B: small predriver of I3B (fanout about 2.5), PMOS a little over 2x: its rise leads the
* critical CLKB_I fall.
XMN2B N2B N1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ CLKB predriver
XMP2B N2B N1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ CLKB predriver
* I3B: CLKB_I driver, 9 fF: 1.4/2.8 gives a 40 ps fall at tt.
XMN3B CLKB_I N2B AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=2 ad=0.203 as=0.406 pd=1.98 ps=3.96 $ CLKB_I driver, falling edge
XMP3B CLKB_I N2B AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ CLKB_I driver
Cw_n1 N1 AVSS 0.5f $ estimated wire load
Cw_n2t N2T AVSS 0.5f $ estimated wire load
Cw_n2b N2B AVSS 0.5f $ estimated wire load
.ends clock_gen
