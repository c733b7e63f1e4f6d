* divider: res_high_po divider of the sensed rail with its RC input filter.
* VOUT = 0.55 VSENSE: 9 equal units from VSENSE to VOUT, 11 from VOUT to AVSS (11/20 exactly;
* the head resistance of each unit cancels in the ratio because all 20 units are equal).
* R_th at VOUT = 45 kohm // 55 kohm = 24.75 kohm; 100 kohm from the rail (18 uA at 1.8 V).
* Filter: tau = R_th x C_total, C_total = poly-to-substrate capacitance of the units (their
* share at the tap) + comparator input + the MIM below; aimed at 1.0 ns.
* Assumption: the comparator input adds 18 fF at VOUT (input-pair gate of W*L about 3 um2 in
* saturation plus wiring); the check deck loads VOUT with that figure as a capacitor.
* Sizes in um.
.subckt divider VSENSE VOUT AVSS
* units: w = 0.85, l = 11.92: 344 ohm head + 4650 ohm body = 4.99 kohm each (325 ohm/sq).
* Width: each unit carries 1.26 fF of poly-to-substrate capacitance (0.106 fF/um2), spread
* along the string and reaching the tap through up to 45 kohm, so it slows the step's 63 %
* point more than a lumped capacitor would; at 0.85 um the MIM below keeps 8 fF lumped at
* the tap (stiff against the comparator's kickback) while the unit mismatch (body
* 2.06 %um/sqrt(wl), head 6.3 %um/sqrt(w): 0.76 %) gives a ratio sigma near 1.4 mV at the
* tap (1.8 mV at 0.69 um, 1.2 mV at 1.0 um, which would leave only 3.6 fF of MIM).
* Body terminal b on AVSS for every unit; r0 towards VSENSE throughout.
XRT1 VSENSE NT1 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92 $ top leg, 9 units = 45 kohm
XRT2 NT1 NT2 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT3 NT2 NT3 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT4 NT3 NT4 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT5 NT4 NT5 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT6 NT5 NT6 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT7 NT6 NT7 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT8 NT7 NT8 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRT9 NT8 VOUT AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB1 VOUT NB1 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92 $ bottom leg, 11 units = 55 kohm
XRB2 NB1 NB2 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB3 NB2 NB3 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB4 NB3 NB4 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB5 NB4 NB5 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB6 NB5 NB6 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB7 NB6 NB7 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB8 NB7 NB8 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB9 NB8 NB9 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB10 NB9 NB10 AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
XRB11 NB10 AVSS AVSS sky130_fd_pr__res_high_po w=0.85 l=11.92
* filter capacitor: MIM, bottom plate (c1, metal3) on AVSS so its plate parasitic is shorted.
* C_total at VOUT = 18 fF comparator + 7.9 fF MIM + 1 fF wire + about 14 fF poly share = 41 fF.
XCF VOUT AVSS sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 7.9 fF: 63 % point of a rail step at 1.0 ns (tt)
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
.ends divider
