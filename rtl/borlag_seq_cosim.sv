// Single-vector wrapper of the Borlag sequencer for d_cosim.
module borlag_seq_cosim (
    input  logic [8:0]  in,  // rst_n clk start gate_short code[3:0] div_clk
    output logic [24:0] out  // in_sel out_sel cal x[2:0] busy done error strobe state[2:0] count[11:0]
);

  logic        in_sel, out_sel, cal, busy, done, error;
  logic [2:0]  x;
  logic [15:0] rd_data;

  // The ngspice Verilator shim reads at most 32 bits a vector, so rd_data is
  // left out and the bench checks each raw count instead.
  borlag_seq dut (
      .clk       (in[7]),
      .rst_n     (in[8]),
      .start     (in[6]),
      .gate_short(in[5]),
      .code      (in[4:1]),
      .div_clk   (in[0]),
      .in_sel    (in_sel),
      .out_sel   (out_sel),
      .cal       (cal),
      .x         (x),
      .busy      (busy),
      .done      (done),
      .error     (error),
      .rd_sel    (3'b000),
      .rd_data   (rd_data)
  );

  assign out = {in_sel, out_sel, cal, x, busy, done, error, dut.phase == dut.STORE, dut.state, dut.count};

endmodule
