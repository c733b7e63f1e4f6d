* sr_latch: the output latch that holds the comparator's decision as FLAG.
* Both comparator outputs sit low through the reset phase; in evaluation one rises.
* S high (rail below threshold) sets FLAG to 1, R high resets it to 0, S = R = 0 holds.
*   Q  = NOR(R, QB), QB = NOR(S, Q)    cross-coupled NOR latch, Q = FLAG's state
*   FLAG = NOR(R, QB)                  output gate: equals Q while holding; R pulls FLAG down
*                                      directly (one stage), S through QB (two stages)
*   QD = NOR(S, Q)                     dummy output gate, the mirror image of the FLAG gate
* Equal load on S and R: each input drives the outer (AVDD-side) PMOS and one NMOS of one latch
* NOR and of one output NOR, the two latch NORs are identical and so are the FLAG gate and its
* dummy; Q and QB each drive one latch input and one output-gate input (the inner PMOS).
* The FLAG gate puts R one stage from FLAG: a FLAG inverter on QB alone was 212 ps from R at
* tt (R -> Q -> QB through the latch's series PMOS -> FLAG), against a 150 ps budget.
* Sizes in um, l = 0.15. Input capacitance of S and R about 4 fF each (tt), part of the
* comparator latch's output load: devices on S and R are kept small.
.subckt sr_latch S R FLAG AVDD AVSS
* latch NORs: minimum NMOS; PMOS 0.64 in series: the latch's own pull-up only has to settle
* within the 1.5 ns that S or R stay high, FLAG does not wait for it.
XMNA1 Q R AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ R resets Q
XMNA2 Q QB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 PA R AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ outer: R
XMPA2 Q QB PA AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ inner: QB
XMNB1 QB S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S sets: QB falls
XMNB2 QB Q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 PB S AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ outer: S
XMPB2 QB Q PB AVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ inner: Q
* FLAG gate: drives the flag register's D input and about 5 fF of wire (about 7 fF). PMOS
* 1.8 in series for the rising edge (S to FLAG 122 ps tt, 162 ps ss -20 C 1.71 V); minimum
* NMOS is enough for the falling edge (R to FLAG 81 ps tt).
XMNF1 FLAG R AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ R resets FLAG directly
XMNF2 FLAG QB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF1 PF R AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ outer: R, static while FLAG rises
XMPF2 FLAG QB PF AVDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ inner: QB
* dummy output gate on S and Q: same devices as the FLAG gate, so S sees what R sees
XMND1 QD S AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches XMNF1
XMND2 QD Q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches XMNF2
XMPD1 PD S AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy, matches XMPF1
XMPD2 QD Q PD AVDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dummy, matches XMPF2
Cw_q Q AVSS 0.8f $ estimated wire load
Cw_qb QB AVSS 0.8f $ estimated wire load
Cw_pa PA AVSS 0.2f $ estimated wire load
Cw_pb PB AVSS 0.2f $ estimated wire load
Cw_pf PF AVSS 0.2f $ estimated wire load
Cw_pd PD AVSS 0.2f $ estimated wire load
Cw_qd QD AVSS 0.5f $ estimated wire load
.ends sr_latch
