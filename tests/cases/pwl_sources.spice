* A PWL and a DC source into resistors: alter on each must act in the next transient
Vp a 0 pwl(0 0 1n 0 2n 1 10n 1)
Vd c 0 dc 0.5
R1 a b 1k
R2 b 0 1k
R3 c 0 1k
.end
