* trim_decode: registers the sign-magnitude trim word and decodes it for the two trim banks.
* TRIM[4:0] = T4 T3 T2 T1 T0: T4 is the sign (1 = negative), T3..T0 the magnitude.
* The word is taken on CLK's falling edge (five kit flip-flops clocked by an inverted CLK), so
* the trim capacitors switch only in the 2 ns reset phase, never during an integration. The
* flip-flops' clock is gated: a kit clock gate passes CLK's fall only when the word on the pins
* differs from the one held (five XORs and an OR), so a static code costs no flip-flop clock power
* (five clocked flip-flops drew 29 uW of the 183 uW at tt). A code that differs at power-up is
* taken at the first falling edge.
* Decode (the units are switched OFF by a 1):
*   BN[i] = T[i] AND NOT T4   bank on the reference-side integration node, positive codes
*   BP[i] = T[i] AND T4       bank on the rail-side integration node, negative codes
* Codes 0 and -0 give all outputs 0: every unit of both banks on.
* Outputs: bit i drives the sources/drains of 2^i unit MOS capacitors, about 2^i x 1.2 fF +
* 2 fF of wire (3.2 to 11.6 fF): the kit's 1x AND gates drive that within the reset phase.
* Kit cells (sky130_fd_sc_hd) carry the kit's own junction data.
.subckt trim_decode CLK T4 T3 T2 T1 T0 BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 AVDD AVSS
* clock inverter: one inv_1 input on the CLK pin (it is shared with the clock phases); it
* drives the clock gate.
XCKN CLK AVSS AVSS AVDD AVDD CKN sky130_fd_sc_hd__inv_1 $ CKN rises on CLK's fall
* clock gate: ENA = 1 while any pin differs from its flip-flop; the gate's latch is transparent
* while CKN is low (CLK high) and holds ENA from CLK's fall, so GCLK rises at CLK's fall only
* when the word changed, and never glitches.
XD4 T4 Q4 AVSS AVSS AVDD AVDD X4 sky130_fd_sc_hd__xor2_1
XD3 T3 Q3 AVSS AVSS AVDD AVDD X3 sky130_fd_sc_hd__xor2_1
XD2 T2 Q2 AVSS AVSS AVDD AVDD X2 sky130_fd_sc_hd__xor2_1
XD1 T1 Q1 AVSS AVSS AVDD AVDD X1 sky130_fd_sc_hd__xor2_1
XD0 T0 Q0 AVSS AVSS AVDD AVDD X0 sky130_fd_sc_hd__xor2_1
XE1 X4 X3 X2 X1 AVSS AVSS AVDD AVDD X41 sky130_fd_sc_hd__or4_1
XE0 X41 X0 AVSS AVSS AVDD AVDD ENA sky130_fd_sc_hd__or2_1
XCG CKN ENA AVSS AVSS AVDD AVDD GCLK sky130_fd_sc_hd__dlclkp_1 $ GCLK = CKN while ENA was 1 at CLK's fall
* trim word register
XR4 GCLK T4 AVSS AVSS AVDD AVDD Q4 sky130_fd_sc_hd__dfxtp_1 $ sign
XR3 GCLK T3 AVSS AVSS AVDD AVDD Q3 sky130_fd_sc_hd__dfxtp_1
XR2 GCLK T2 AVSS AVSS AVDD AVDD Q2 sky130_fd_sc_hd__dfxtp_1
XR1 GCLK T1 AVSS AVSS AVDD AVDD Q1 sky130_fd_sc_hd__dfxtp_1
XR0 GCLK T0 AVSS AVSS AVDD AVDD Q0 sky130_fd_sc_hd__dfxtp_1
* decode: and2b_1 (A_N = sign) for the positive bank, and2_1 for the negative bank
XBN3 Q4 Q3 AVSS AVSS AVDD AVDD BN3 sky130_fd_sc_hd__and2b_1
XBN2 Q4 Q2 AVSS AVSS AVDD AVDD BN2 sky130_fd_sc_hd__and2b_1
XBN1 Q4 Q1 AVSS AVSS AVDD AVDD BN1 sky130_fd_sc_hd__and2b_1
XBN0 Q4 Q0 AVSS AVSS AVDD AVDD BN0 sky130_fd_sc_hd__and2b_1
XBP3 Q4 Q3 AVSS AVSS AVDD AVDD BP3 sky130_fd_sc_hd__and2_1
XBP2 Q4 Q2 AVSS AVSS AVDD AVDD BP2 sky130_fd_sc_hd__and2_1
XBP1 Q4 Q1 AVSS AVSS AVDD AVDD BP1 sky130_fd_sc_hd__and2_1
XBP0 Q4 Q0 AVSS AVSS AVDD AVDD BP0 sky130_fd_sc_hd__and2_1
* wire loads: the clock line to five flops, the sign line to eight gates, the bit lines to two
Cw_ckn CKN AVSS 1.0f $ estimated wire load
Cw_gclk GCLK AVSS 2.0f $ estimated wire load
Cw_ena ENA AVSS 1.0f $ estimated wire load
Cw_x41 X41 AVSS 0.5f $ estimated wire load
Cw_x4 X4 AVSS 0.5f $ estimated wire load
Cw_x3 X3 AVSS 0.5f $ estimated wire load
Cw_x2 X2 AVSS 0.5f $ estimated wire load
Cw_x1 X1 AVSS 0.5f $ estimated wire load
Cw_x0 X0 AVSS 0.5f $ estimated wire load
Cw_q4 Q4 AVSS 2.0f $ estimated wire load
Cw_q3 Q3 AVSS 1.0f $ estimated wire load
Cw_q2 Q2 AVSS 1.0f $ estimated wire load
Cw_q1 Q1 AVSS 1.0f $ estimated wire load
Cw_q0 Q0 AVSS 1.0f $ estimated wire load
.ends trim_decode
