* One kit inverter on a 250 MHz pulse: the known deck of the ngspice session's tests
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 dc 1.8
Vin in 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, 0.29 um diffusions
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for the holes' mobility
Cl out 0 5f $ load
.end
