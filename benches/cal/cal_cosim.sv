// The trim search as ngspice's d_cosim sees it: one input and one output vector, most significant bit first.
`timescale 1ps / 1ps

module cal_cosim (
    input  logic [9:0]  pins,  // CLK RST_N CAL TRIM_SEL TRIM[4:0] FLAG
    output logic [12:0] outs   // TRIM_ARRAY[4:0] SPLITP SPLITN CAL_CODE[4:0] CAL_DONE
);

  lahtr_cal search (
      .CLK       (pins[9]),
      .RST_N     (pins[8]),
      .CAL       (pins[7]),
      .TRIM_SEL  (pins[6]),
      .TRIM      (pins[5:1]),
      .FLAG      (pins[0]),
      .TRIM_ARRAY(outs[12:8]),
      .SPLITP    (outs[7]),
      .SPLITN    (outs[6]),
      .CAL_CODE  (outs[5:1]),
      .CAL_DONE  (outs[0])
  );

endmodule
