// The model's parameters, given on the command line (iverilog -P) as the corner's fit.
parameter real OFFSET   = 0.0;
parameter real G_N      = 0.148;
parameter real G_P      = 0.148;
parameter real X_N      = 0.012;
parameter real X_P      = 0.012;
parameter real R_N      = 1.5;
parameter real R_P      = 1.5;
parameter real SUPPLY_A = 0.0;
parameter real SUPPLY_B = 0.0;
parameter real MEMORY   = 0.2e-3;
parameter real D5       = 0.9;
