* Resistor divider with a filter capacitor, driven by a pulse: the known input of the wrdata reader's tests
* Vin: 0 -> 1.8 V from 1 ns in 0.5 ns, high 2 ns, falls in 0.5 ns (crosses 0.9 V at 1.25 ns and 3.75 ns).
* v(b): gain 0.5, tau = (1k || 1k) * 0.5 pF = 250 ps.
Vin a 0 PULSE(0 1.8 1n 0.5n 0.5n 2n 5n)
R1 a b 1k
R2 b 0 1k
C1 b 0 0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 6n
wrdata divider_wrdata.txt v(a) v(b)
.endc
.end
