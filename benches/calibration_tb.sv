// One calibration of the sequencer on a behavioural loop with given periods.
`timescale 1fs / 1fs

module calibration_tb;

  localparam longint CLOCK_FS = 5_000_000;
  localparam longint START_FS = 1_000_000;  // loop start-up after cal, ahead of the phase
  localparam int CYCLE_LIMIT = 5 * 4096 + 1000;  // beyond the watchdog of every state

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        gate_short = 1'b0;
  logic [3:0]  code = 4'd0;
  logic        div_clk = 1'b0;
  logic [2:0]  rd_sel = 3'd0;
  logic        in_sel, out_sel, cal, busy, done, error;
  logic [2:0]  x;
  logic [15:0] rd_data;

  borlag_seq dut (.*);

  // SETTINGS

  string  state_names[5] = '{"ref", "b0", "b1", "b2", "b3"};
  longint divided_fs[5];
  longint phase_fs;
  longint jitter_fs;
  integer seed;

  function automatic longint required(string name);
    longint value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing plusarg +%s", name);
    return value;
  endfunction

  initial begin
    for (int s = 0; s < 5; s++) begin
      divided_fs[s] = required({state_names[s], "_fs"});
      if (divided_fs[s] < 2 * CLOCK_FS / 10 || divided_fs[s] > 4 * CLOCK_FS)
        $fatal(1, "divided period of %s is %0d fs", state_names[s], divided_fs[s]);
    end
    phase_fs = required("phase_fs");
    jitter_fs = required("jitter_fs");
    seed = integer'(required("seed"));
    if (phase_fs < 0 || phase_fs >= CLOCK_FS) $fatal(1, "phase of %0d fs is outside one clock period", phase_fs);
    if (jitter_fs < 0 || jitter_fs > divided_fs[0] / 20) $fatal(1, "jitter of %0d fs is out of range", jitter_fs);
  end

  // BEHAVIOURAL LOOP

  function automatic int line_state();
    logic [3:0] bits;
    bits[0] = !in_sel;
    bits[1] = bits[0] ^ x[0];
    bits[2] = bits[1] ^ x[1];
    bits[3] = bits[2] ^ x[2];
    if (bits[3] != !out_sel) return -1;
    case (bits)
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return -1;
    endcase
  endfunction

  always #(CLOCK_FS / 2) clk = !clk;

  // cal comes from a clk flop, so the loop's start-up delay sets its phase
  // against clk, and the drawn phase is added to a fixed start-up there.
  initial begin
    longint period;
    longint high;
    int     index;

    forever begin
      div_clk = 1'b0;
      wait (cal);
      #(START_FS + phase_fs);
      while (cal) begin
        index = line_state();
        if (index < 0) begin
          @(in_sel or out_sel or x or cal);
        end else begin
          period = divided_fs[index];
          if (jitter_fs > 0) period += longint'($dist_normal(seed, 0, integer'(jitter_fs)));
          high = period / 2;
          #(high) div_clk = 1'b1;
          #(period - high) div_clk = 1'b0;
        end
      end
    end
  end

  // SEQUENCE

  initial begin
    int cycles;

    #(3 * CLOCK_FS + 1) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;

    cycles = 0;
    while (!done && !error && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    repeat (4) @(posedge clk);

    $display("cycles = %0d", cycles);
    $display("done = %0d", done);
    $display("error = %0d", error);
    $display("cal = %0d", cal);
    // rd_sel is registered, so each read waits for a clk edge
    for (int k = 0; k < 4; k++) begin
      @(negedge clk) rd_sel = 3'(k);
      @(negedge clk);
      $display("rd_data_%0d = %0d", k, $signed(rd_data));
    end
    @(negedge clk) rd_sel = 3'd4;
    @(negedge clk);
    $display("reference_count = %0d", rd_data);
    if (cycles >= CYCLE_LIMIT) $fatal(1, "no done or error after %0d clock cycles", cycles);
    $finish;
  end

endmodule
