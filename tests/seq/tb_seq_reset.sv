// Reset test of the Borlag sequencer for Icarus, which counts output bits left at x or z.
`timescale 1ps / 1ps

module tb_seq_reset;

  localparam int CLOCK_PS = 5000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        gate_short = 1'b0;
  logic [3:0]  code = 4'b1011;
  logic        div_clk = 1'b0;
  logic [2:0]  rd_sel = 3'd0;
  logic        in_sel, out_sel, cal, busy, done, error;
  logic [2:0]  x;
  logic [15:0] rd_data;

  borlag_seq dut (.*);

  always #(CLOCK_PS / 2) clk = !clk;

  int unknown_bits = 0;
  int checks = 0;

  function automatic int unknown_in(logic [15:0] value, int width);
    int bits = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) bits++;
    return bits;
  endfunction

  task automatic count_unknown(string where);
    int found;

    found = unknown_in(16'(in_sel), 1) + unknown_in(16'(out_sel), 1) + unknown_in(16'(cal), 1)
          + unknown_in(16'(x), 3) + unknown_in(16'(busy), 1) + unknown_in(16'(done), 1)
          + unknown_in(16'(error), 1);
    if (found != 0)
      $display("UNKNOWN %s: in_sel %b out_sel %b cal %b x %b busy %b done %b error %b", where, in_sel,
               out_sel, cal, x, busy, done, error);

    for (int k = 0; k < 8; k++) begin
      int bits;
      rd_sel = 3'(k);
      @(posedge clk);
      #1;
      bits = unknown_in(rd_data, 16);
      if (bits != 0) $display("UNKNOWN %s: rd_data at rd_sel %0d reads %b", where, k, rd_data);
      found += bits;
    end

    unknown_bits += found;
    checks++;
  endtask

  initial begin
    // Reset asserted between clock edges, with every input known
    #(CLOCK_PS / 4) rst_n = 1'b0;
    #10;
    count_unknown("as reset is asserted");
    repeat (3) @(posedge clk);
    #10;
    count_unknown("during reset, after three clocks");

    // Release, then a few clocks with div_clk idle
    @(negedge clk) rst_n = 1'b1;
    #10;
    count_unknown("at release");
    repeat (4) @(posedge clk);
    #10;
    count_unknown("four clocks after release");
    repeat (20) @(posedge clk);
    #10;
    count_unknown("24 clocks after release");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
