* A block check deck as benches/blocks writes them, for the crossing's rewrite
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/divider.spice
.param vdd=1.8 tr=75p
.option temp=27
Vdd AVDD 0 {vdd}
.control
let ratio = 0.55
print ratio
let skew_ps = 12
print skew_ps
.endc
.end
