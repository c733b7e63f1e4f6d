* A deck with two bad lines: a resistor without a value and an unknown parameter
Vin a 0 dc 1
R1 a b
R2 b 0 1k zz=3
.end
