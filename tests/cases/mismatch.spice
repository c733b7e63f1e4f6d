* One nfet with the kit's mismatch at a fixed seed: its drain current must survive alterparam and reset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=5
.param vgate=0.9
Vd d 0 dc 0.9
Vg g 0 dc {vgate}
Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so that the draw is large
.end
