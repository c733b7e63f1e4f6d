.subckt lahtr VSENSE VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPLITP SPLITN FLAG AVDD AVSS
XDIV VSENSE INP AVSS divider
XREF VREF INN AVSS ref_filter
XCK CLK CLK_I CLKB_I AVDD AVSS clock_gen
XCORE INP INN CLK_I CLKB_I BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN OUTP OUTN AVDD AVSS core
XSR OUTN OUTP FLAG AVDD AVSS sr_latch
* estimated wire loads of the top-level nets (equal on the matched pairs)
Cw_inp INP AVSS 1.5f $ estimated wire load
Cw_inn INN AVSS 1.5f $ estimated wire load
Cw_clki CLK_I AVSS 3f $ estimated wire load
Cw_clkbi CLKB_I AVSS 2f $ estimated wire load
Cw_outp OUTP AVSS 1.5f $ estimated wire load
Cw_outn OUTN AVSS 1.5f $ estimated wire load
Cw_bp0 BP0 AVSS 1f $ estimated wire load
Cw_bp1 BP1 AVSS 1f $ estimated wire load
Cw_bp2 BP2 AVSS 1f $ estimated wire load
Cw_bp3 BP3 AVSS 1f $ estimated wire load
Cw_bn0 BN0 AVSS 1f $ estimated wire load
Cw_bn1 BN1 AVSS 1f $ estimated wire load
Cw_bn2 BN2 AVSS 1f $ estimated wire load
Cw_bn3 BN3 AVSS 1f $ estimated wire load
Cw_sp SP AVSS 1f $ estimated wire load
Cw_sn SN AVSS 1f $ estimated wire load
* XTD stays the last instance: the benches rely on the order of the devices before it.
XTD CLK CLK_I CLKB_I TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SPLITP SPLITN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN AVDD AVSS trim_decode
.ends lahtr
