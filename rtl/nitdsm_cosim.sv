// vlnggen orders the ports of the top module as it likes, so d_cosim sees one vector each way
module nitdsm_cosim (
  input  logic [9:0] inputs,
  output logic [9:0] outputs
);

  logic [2:0] code;
  logic [6:0] sel;

  nitdsm_logic logic_core (
    .clk       (inputs[7]),
    .rst_n     (inputs[8]),
    .test_mode (inputs[9]),
    .therm     (inputs[6:0]),
    .code      (code),
    .sel       (sel)
  );

  assign outputs = {code, sel};

endmodule
