* trim_array: one bank of switched MOS capacitors on one integration node (the core has one bank
* on DIP and one on DIN). Each unit is an NMOS whose gate is the integration node DI and whose
* source and drain are the unit's bit line. Bit 0 (line at AVSS): the channel is formed while DI
* is above a threshold, so the unit adds its gate-oxide capacitance to C_Di (unit on). Bit 1
* (line at AVDD): no channel can form with the gate at or below AVDD, and only overlap and
* depletion capacitance remain (unit off). Code 0 has every unit of both banks on; a code
* removes units from one bank (removal polarity: the trip follows I1/I2 = C1/C2, so removing
* capacitance gives steps that grow with the code and a range past 25 mV).
* Units are binary 1:2:4:8 of one single-finger device each, 0.42 x 0.17 um: one unit's gate
* against C_Di (about 25 fF with the input pair's drain and the latch's release gate) sets the
* first step near 1.65 mV at tt. Each finger is its own instance with nf=1: the kit's model bins
* are chosen by total width, and multi-finger devices of 0.42 um fingers fall in bins whose
* parameters turn non-physical at the ss corner (Pclm < 0). Matching is by equal w, never m.
.subckt trim_array DI B0 B1 B2 B3 AVSS
XU0 B0 DI B0 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 0: 1 unit
XU1_0 B1 DI B1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 1: 2 units
XU1_1 B1 DI B1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_0 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 2: 4 units
XU2_1 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_2 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_3 B2 DI B2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_0 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bit 3: 8 units
XU3_1 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_2 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_3 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_4 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_5 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_6 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_7 B3 DI B3 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_array
