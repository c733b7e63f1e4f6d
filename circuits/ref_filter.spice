* ref_filter: replica of the divider's network on the reference input.
* The same 20 res_high_po units as the divider: 9 from VREF to VOUT and 11 from VOUT back to
* VREF, so no DC current flows and VOUT = VREF, while the Thevenin resistance (45 // 55 kohm =
* 24.75 kohm), the poly-to-substrate capacitance along the string and the MIM are those of the
* divider. Kickback, clock feedthrough and AVDD coupling from the comparator then see the same
* impedance on both inputs and arrive as common mode.
* Assumption, as for the divider: the comparator input adds 18 fF at VOUT.
* Sizes in um; the reasons for the unit and MIM sizes are given in the divider.
.subckt ref_filter VREF VOUT AVSS
* units: w = 0.85, l = 11.92, 4.99 kohm each, identical to the divider (same poly capacitance).
* Body terminal b on AVSS for every unit; r0 on the same side as in the divider.
XRT1 VREF NT1 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92 $ top leg, 9 units = 45 kohm
XRT2 NT1 NT2 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT3 NT2 NT3 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT4 NT3 NT4 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT5 NT4 NT5 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT6 NT5 NT6 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT7 NT6 NT7 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT8 NT7 NT8 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT9 NT8 VOUT AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB1 VOUT NB1 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92 $ return leg, 11 units = 55 kohm back to VREF
XRB2 NB1 NB2 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB3 NB2 NB3 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB4 NB3 NB4 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB5 NB4 NB5 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB6 NB5 NB6 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB7 NB6 NB7 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB8 NB7 NB8 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB9 NB8 NB9 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB10 NB9 NB10 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB11 NB10 VREF AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
* filter capacitor: MIM, bottom plate (c1, metal3) on AVSS so its plate parasitic is shorted.
XCF VOUT AVSS sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 7.9 fF, equal to the divider MIM
* wire loads: the metal1 jumpers between adjacent units (about 3 um each) and the tap strap.
Cw_vout VOUT AVSS 1.0f $ estimated wire load
Cw_nt1 NT1 AVSS 0.2f $ estimated wire load
Cw_nt2 NT2 AVSS 0.2f $ estimated wire load
Cw_nt3 NT3 AVSS 0.2f $ estimated wire load
Cw_nt4 NT4 AVSS 0.2f $ estimated wire load
Cw_nt5 NT5 AVSS 0.2f $ estimated wire load
Cw_nt6 NT6 AVSS 0.2f $ estimated wire load
Cw_nt7 NT7 AVSS 0.2f $ estimated wire load
Cw_nt8 NT8 AVSS 0.2f $ estimated wire load
Cw_nb1 NB1 AVSS 0.2f $ estimated wire load
Cw_nb2 NB2 AVSS 0.2f $ estimated wire load
Cw_nb3 NB3 AVSS 0.2f $ estimated wire load
Cw_nb4 NB4 AVSS 0.2f $ estimated wire load
Cw_nb5 NB5 AVSS 0.2f $ estimated wire load
Cw_nb6 NB6 AVSS 0.2f $ estimated wire load
Cw_nb7 NB7 AVSS 0.2f $ estimated wire load
Cw_nb8 NB8 AVSS 0.2f $ estimated wire load
Cw_nb9 NB9 AVSS 0.2f $ estimated wire load
Cw_nb10 NB10 AVSS 0.2f $ estimated wire load
.ends ref_filter
