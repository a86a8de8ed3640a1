// Self-checking testbench of the Borlag sequencer with a behavioural loop.
`timescale 1ps / 1ps

module tb_borlag_seq;

  localparam int CLOCK_PS = 5000;
  localparam int WATCHDOG_CYCLES = 2048;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        gate_short = 1'b0;
  logic [3:0]  code = 4'd0;
  logic        div_clk = 1'b0;
  logic [1:0]  rd_sel = 2'd0;
  logic        in_sel, out_sel, cal, busy, done, error;
  logic [2:0]  x;
  logic [15:0] rd_data;

  borlag_seq dut (.*);

  int failures = 0;

  // BEHAVIOURAL LOOP

  // The divided period of each calibration state, reference first
  int  divided_ps[5];
  bit  loop_dead = 1'b0;

  function automatic logic [3:0] line_state();
    logic [3:0] bits;
    bits[0] = !in_sel;
    bits[1] = bits[0] ^ x[0];
    bits[2] = bits[1] ^ x[1];
    bits[3] = bits[2] ^ x[2];
    return bits;
  endfunction

  function automatic int state_index(logic [3:0] bits);
    case (bits)
      4'b0000: return 0;
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return -1;
    endcase
  endfunction

  always #(CLOCK_PS / 2) clk = !clk;

  always begin
    if (cal && !loop_dead && state_index(line_state()) >= 0) begin
      #(divided_ps[state_index(line_state())] / 2) div_clk = !div_clk;
    end else begin
      div_clk = 1'b0;
      @(posedge clk);
    end
  end

  // CHECKS

  task automatic check(bit condition, string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

  task automatic wait_cycles(int cycles);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  task automatic check_decode(logic [3:0] bits, string where);
    check(in_sel == !bits[0] && out_sel == !bits[3] && x == (bits[2:0] ^ bits[3:1]),
          $sformatf("%s: decode of %b gives in_sel %b out_sel %b x %b", where, bits, in_sel, out_sel, x));
  endtask

  // Divided cycles of each state's settle and gate, counted on the window
  // counter's registers as they stand before each edge. Only RUN is watched,
  // because a window left open by a stopped loop is still seen in WAIT.
  int settle_cycles[5];
  int gate_cycles[5];

  always @(posedge div_clk) begin
    if (dut.phase == dut.RUN && dut.armed) begin
      if (!dut.gating) settle_cycles[dut.state]++;
      if (dut.window) gate_cycles[dut.state]++;
    end
  end

  function automatic string listed(int values[5]);
    return $sformatf("%0d %0d %0d %0d %0d", values[0], values[1], values[2], values[3], values[4]);
  endfunction

  // Stored counts, caught as the sequencer stores them
  int stored_count[5];
  int stored_state[$];

  always @(posedge clk) begin
    if (dut.phase == dut.STORE) begin
      stored_state.push_back(int'(dut.state));
      stored_count[dut.state] = int'(dut.count);
      check(cal, "cal is low while a count is stored");
      check(state_index(line_state()) == int'(dut.state),
            $sformatf("line state %b during the count of state %0d", line_state(), dut.state));
    end
  end

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_idle(int limit_cycles, output int cycles);
    cycles = 0;
    while (busy && cycles < limit_cycles) begin
      @(posedge clk);
      cycles++;
    end
    #1;
  endtask

  // One calibration on a loop whose divided period is base_ps in the
  // reference state and step_ps times 2^k longer with bit k.
  task automatic calibrate(bit short_gate, int base_ps, int step_ps, bit restart_while_busy);
    int    cycles;
    int    gate;
    int    settle;
    real   expected[5];
    real   bit_expected;
    string name;

    name = $sformatf("gate %0s, %0d ps", short_gate ? "short" : "full", base_ps);
    gate = short_gate ? 8 : 1024;
    settle = short_gate ? 8 : 64;
    divided_ps[0] = base_ps;
    for (int k = 0; k < 4; k++) divided_ps[k+1] = base_ps + (step_ps << k);
    for (int s = 0; s < 5; s++) expected[s] = real'(gate) * divided_ps[s] / CLOCK_PS;
    stored_state.delete();
    for (int s = 0; s < 5; s++) begin
      stored_count[s] = -1;
      settle_cycles[s] = 0;
      gate_cycles[s] = 0;
    end

    gate_short = short_gate;
    pulse_start();
    wait_cycles(2);
    check(busy && cal && !done && !error, {name, ": calibration did not start"});

    if (restart_while_busy) begin
      wait (stored_state.size() == 2);
      pulse_start();
      wait_cycles(2);
      check(busy && dut.state == 3'd2, {name, ": start restarted a running calibration"});
    end

    wait_idle(6 * WATCHDOG_CYCLES, cycles);
    wait_cycles(2);
    check(done && !error && !busy && !cal, $sformatf("%s: ends with done %b error %b busy %b cal %b",
                                                      name, done, error, busy, cal));
    check(stored_state.size() == 5, $sformatf("%s: %0d counts stored", name, stored_state.size()));
    for (int s = 0; s < stored_state.size(); s++)
      check(stored_state[s] == s, $sformatf("%s: count %0d belongs to state %0d", name, s, stored_state[s]));

    $display("%s: settle %s, gate %s divided cycles, counts %s", name, listed(settle_cycles),
             listed(gate_cycles), listed(stored_count));
    for (int s = 0; s < 5; s++)
      check(settle_cycles[s] == settle && gate_cycles[s] == gate,
            $sformatf("%s: state %0d settles %0d and gates %0d divided cycles, expected %0d and %0d",
                      name, s, settle_cycles[s], gate_cycles[s], settle, gate));

    for (int s = 0; s < 5; s++)
      check(stored_count[s] >= 0 && (stored_count[s] - expected[s]) < 1.0 && (expected[s] - stored_count[s]) < 1.0,
            $sformatf("%s: state %0d counts %0d, expected %.2f", name, s, stored_count[s], expected[s]));

    for (int k = 0; k < 4; k++) begin
      rd_sel = 2'(k);
      #1;
      bit_expected = expected[k+1] - expected[0];
      check($signed(rd_data) - bit_expected < 2.0 && bit_expected - $signed(rd_data) < 2.0,
            $sformatf("%s: bit %0d delay reads %0d, expected %.2f", name, k, $signed(rd_data), bit_expected));
      check(int'($signed(rd_data)) == stored_count[k+1] - stored_count[0],
            $sformatf("%s: bit %0d delay reads %0d, counts differ by %0d", name, k, $signed(rd_data),
                      stored_count[k+1] - stored_count[0]));
    end

    code = 4'b1011;
    wait_cycles(2);
    check_decode(code, {name, ": after calibration"});
  endtask

  // A loop that stops in the given state, counted from the start
  task automatic stop_loop(int stop_state, bit in_gate, output int cycles_to_drop);
    time stopped_at;

    divided_ps = '{2667, 2867, 3067, 3467, 4267};
    stored_state.delete();
    gate_short = 1'b0;
    loop_dead = 1'b0;
    pulse_start();

    if (stop_state < 0) begin
      loop_dead = 1'b1;
    end else begin
      wait (dut.state == 3'(stop_state) && dut.phase == dut.RUN);
      if (in_gate) wait (dut.window_sync[1]);
      else repeat (3) @(posedge div_clk);
      #1 loop_dead = 1'b1;
    end

    stopped_at = $time;
    if (!cal) @(posedge cal);
    fork
      wait (!cal);
      #(2 * WATCHDOG_CYCLES * CLOCK_PS);
    join_any
    disable fork;
    cycles_to_drop = int'($ceil(real'($time - stopped_at) / CLOCK_PS));
    loop_dead = 1'b0;
  endtask

  // SEQUENCE

  initial begin
    int cycles;
    static int stop_states[3] = '{2, 4, -1};

    // Reset
    #(3 * CLOCK_PS) rst_n = 1'b1;
    wait_cycles(2);
    check(!cal && !busy && !done && !error && rd_data == 16'd0, "outputs after reset");

    // Decode outside calibration
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      wait_cycles(2);
      check_decode(code, "outside calibration");
      check(!cal, "cal outside calibration");
    end

    // Known counts at two divided periods, and bit delays of either sign
    calibrate(1'b1, 2667, 200, 1'b0);
    calibrate(1'b1, 4001, 200, 1'b0);
    calibrate(1'b0, 2667, 200, 1'b0);
    calibrate(1'b0, 4001, 200, 1'b0);
    calibrate(1'b0, 4001, -100, 1'b0);

    // Fastest loop, at ff_cold
    calibrate(1'b1, 1450, 100, 1'b0);
    calibrate(1'b0, 1450, 100, 1'b0);

    // start is ignored while busy
    calibrate(1'b1, 2667, 200, 1'b1);
    calibrate(1'b0, 3001, 200, 1'b1);

    // Watchdog on a stopped loop, in a settle, in a gate and from the start
    foreach (stop_states[index]) begin
      int stop_state;
      stop_state = stop_states[index];
      stop_loop(stop_state, index == 1, cycles);
      $display("loop stopped in state %0d: cal fell after %0d cycles", stop_state, cycles);
      check(!cal && error && !busy && !done,
            $sformatf("loop stopped in state %0d: cal %b error %b busy %b done %b", stop_state, cal, error, busy, done));
      check(cycles <= WATCHDOG_CYCLES,
            $sformatf("loop stopped in state %0d: cal fell %0d cycles later", stop_state, cycles));
      code = 4'b0110;
      wait_cycles(2);
      check_decode(code, "after a timeout");
    end

    // Recovery after a timeout
    calibrate(1'b1, 2667, 200, 1'b0);

    // Asynchronous reset during a calibration
    pulse_start();
    wait_cycles(40);
    #(CLOCK_PS / 4) rst_n = 1'b0;
    #10;
    check(!cal && !busy && !done && !error && in_sel && out_sel && x == 3'b000, "outputs during reset");
    #(2 * CLOCK_PS) rst_n = 1'b1;
    wait_cycles(2);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  // A bench that hangs is a failure too
  initial begin
    #(200_000_000);
    $display("failures = %0d", failures + 1);
    $fatal(1, "sequencer bench timed out");
  end

endmodule
