// Self-checking testbench of the Borlag sequencer on a behavioural loop at given periods.
`timescale 1ps / 1ps

module tb_borlag_seq;

  localparam int CLOCK_PS = 5000;
  localparam int DIVIDE = 8;
  localparam int WATCHDOG_CYCLES = 4096;
  localparam int REST_CYCLES = 20;
  localparam real PS_PER_COUNT = real'(CLOCK_PS) / (2.0 * DIVIDE * 1024);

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

  int failures = 0;

  // LOOP PERIODS

  // Loop periods in ps, reference first, from plusargs
  real model_ps[5];
  real slow_ps[5];

  task automatic read_periods(string prefix, output real periods[5]);
    static string names[5] = '{"ref", "b0", "b1", "b2", "b3"};
    foreach (names[s]) begin
      if (!$value$plusargs({prefix, names[s], "_ps=%f"}, periods[s]))
        $fatal(1, "plusarg +%s%s_ps is missing", prefix, names[s]);
      if (!(periods[s] > 100.0 && periods[s] < 10000.0))
        $fatal(1, "plusarg +%s%s_ps of %f ps is out of range", prefix, names[s], periods[s]);
    end
  endtask

  // BEHAVIOURAL LOOP

  // Half of each state's divided period, in whole ps
  int  half_ps[5];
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

  task automatic set_loop(real periods[5]);
    foreach (periods[s]) half_ps[s] = int'(DIVIDE * periods[s] / 2.0);
  endtask

  always #(CLOCK_PS / 2) clk = !clk;

  always begin
    if (cal && !loop_dead && state_index(line_state()) >= 0) begin
      #(half_ps[state_index(line_state())]) div_clk = !div_clk;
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

  // rd_sel is registered, so rd_data is read after the next clk edge
  task automatic select(int value);
    @(negedge clk) rd_sel = 3'(value);
    @(posedge clk);
    #1;
  endtask

  task automatic check_readout_zero(string where);
    for (int k = 0; k < 8; k++) begin
      select(k);
      check(rd_data == 16'd0, $sformatf("%s: rd_sel %0d reads %0d", where, k, $signed(rd_data)));
    end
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

  // Time at which the present state began, the edge that cleared its watchdog
  time state_began;

  always @(posedge busy) state_began = $time;
  always @(dut.state) if (busy) state_began = $time;

  // Every rest of cal between two calibrations, unless a reset came between
  time cal_fell = 0;
  time reset_at = 0;
  int  last_rest_cycles = -1;
  int  shortest_rest_cycles = 1 << 30;

  always @(negedge rst_n) reset_at = $time;
  always @(negedge cal) cal_fell = $time;

  always @(posedge cal) begin
    if (cal_fell > reset_at) begin
      last_rest_cycles = int'(($time - cal_fell) / 64'(CLOCK_PS));
      if (last_rest_cycles < shortest_rest_cycles) shortest_rest_cycles = last_rest_cycles;
      check($time - cal_fell >= REST_CYCLES * CLOCK_PS,
            $sformatf("cal rose %0d ps after it fell", $time - cal_fell));
    end else begin
      last_rest_cycles = -1;
    end
  end

  // STIMULUS

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_idle(int limit_cycles);
    int cycles = 0;
    while (busy && cycles < limit_cycles) begin
      @(posedge clk);
      cycles++;
    end
    #1;
  endtask

  task automatic clear_records();
    stored_state.delete();
    for (int s = 0; s < 5; s++) begin
      stored_count[s] = -1;
      settle_cycles[s] = 0;
      gate_cycles[s] = 0;
    end
  endtask

  // A start inside the rest of cal is taken once the rest is over
  task automatic expect_start(string name);
    int cycles = 0;
    while (!cal && cycles < REST_CYCLES + 4) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    check(busy && cal && !done && !error, {name, ": calibration did not start"});
  endtask

  // No calibration may begin while start stays as it is
  task automatic expect_no_restart(int cycles, string name);
    bit restarted = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (busy || cal) restarted = 1'b1;
    end
    check(!restarted, {name, ": a calibration began without a start edge"});
  endtask

  // Settle and gate lengths, stored counts and bit delays of a finished calibration
  task automatic check_results(string name, bit short_gate, real periods[5], bit print_figures);
    int  gate;
    int  settle;
    real expected[5];
    real bit_expected;
    int  bit_read;
    static string names[5] = '{"ref", "b0", "b1", "b2", "b3"};

    gate = short_gate ? 8 : 1024;
    settle = short_gate ? 8 : 64;
    for (int s = 0; s < 5; s++) expected[s] = real'(gate) * (2 * half_ps[s]) / CLOCK_PS;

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

    // A count is within one of its window over the clock period
    for (int s = 0; s < 5; s++)
      check(stored_count[s] >= 0 && (stored_count[s] - expected[s]) < 1.0 && (expected[s] - stored_count[s]) < 1.0,
            $sformatf("%s: state %0d counts %0d, expected %.2f", name, s, stored_count[s], expected[s]));

    // A bit delay is the difference of two such counts, so it is within two
    for (int k = 0; k < 4; k++) begin
      select(k);
      bit_read = int'($signed(rd_data));
      bit_expected = expected[k+1] - expected[0];
      check(bit_read - bit_expected < 2.0 && bit_expected - bit_read < 2.0,
            $sformatf("%s: bit %0d delay reads %0d, expected %.2f", name, k, bit_read, bit_expected));
      check(bit_read == stored_count[k+1] - stored_count[0],
            $sformatf("%s: bit %0d delay reads %0d, counts differ by %0d", name, k, bit_read,
                      stored_count[k+1] - stored_count[0]));
      if (print_figures) $display("figure bit%0d_ps = %.3f", k, bit_read * PS_PER_COUNT);
    end

    // The reference count is read unsigned, and rd_sel 5 to 7 read zero
    select(4);
    check(rd_data == 16'(stored_count[0]),
          $sformatf("%s: reference count reads %0d, stored %0d", name, rd_data, stored_count[0]));
    check(rd_data - expected[0] < 1.0 && expected[0] - rd_data < 1.0,
          $sformatf("%s: reference count reads %0d, expected %.2f", name, rd_data, expected[0]));
    if (print_figures) $display("figure reference_count = %0d", rd_data);
    for (int k = 5; k < 8; k++) begin
      select(k);
      check(rd_data == 16'd0, $sformatf("%s: rd_sel %0d reads %0d", name, k, $signed(rd_data)));
    end

    if (print_figures)
      for (int s = 0; s < 5; s++) $display("figure count_%s = %0d", names[s], stored_count[s]);
  endtask

  // One calibration on the given loop periods
  task automatic calibrate(string name, bit short_gate, real periods[5], bit print_figures);
    set_loop(periods);
    clear_records();
    gate_short = short_gate;
    pulse_start();
    expect_start(name);
    wait_idle(6 * WATCHDOG_CYCLES);
    wait_cycles(2);
    check_results(name, short_gate, periods, print_figures);

    code = 4'b1011;
    wait_cycles(2);
    check_decode(code, {name, ": after calibration"});
  endtask

  // A loop that stops in the given state, or before the start when stop_state
  // is negative. Start stays high through the timeout when hold_start is set.
  int longest_drop_cycles = 0;
  int rest_before_stop;

  task automatic stop_loop(int stop_state, bit in_gate, bit hold_start);
    time   stopped_at;
    int    from_stop;
    int    from_entry;
    string name;

    if (stop_state < 0) name = "loop dead from the start";
    else if (in_gate) name = $sformatf("loop stopped in the gate of state %0d", stop_state);
    else name = $sformatf("loop stopped in the settle of state %0d", stop_state);
    set_loop(model_ps);
    clear_records();
    gate_short = 1'b0;
    loop_dead = stop_state < 0;
    if (hold_start) @(negedge clk) start = 1'b1;
    else pulse_start();
    expect_start(name);
    rest_before_stop = last_rest_cycles;

    if (stop_state >= 0) begin
      wait (dut.state == 3'(stop_state) && dut.phase == dut.RUN);
      if (in_gate) wait (dut.window_sync[1]);
      else repeat (3) @(posedge div_clk);
      #1 loop_dead = 1'b1;
    end
    stopped_at = $time;

    fork
      wait (!cal);
      #(2 * WATCHDOG_CYCLES * CLOCK_PS);
    join_any
    disable fork;

    from_stop = int'($ceil(real'($time - stopped_at) / CLOCK_PS));
    from_entry = int'(($time - state_began) / 64'(CLOCK_PS));
    if (from_entry > longest_drop_cycles) longest_drop_cycles = from_entry;
    $display("%s: cal fell %0d cycles after the stop and %0d after the state began", name, from_stop, from_entry);
    wait_cycles(1);
    check(!cal && error && !busy && !done,
          $sformatf("%s: cal %b error %b busy %b done %b", name, cal, error, busy, done));
    check(from_stop <= WATCHDOG_CYCLES, $sformatf("%s: cal fell %0d cycles after the stop", name, from_stop));
    check(from_entry == WATCHDOG_CYCLES,
          $sformatf("%s: cal fell %0d cycles after the state began", name, from_entry));
    loop_dead = 1'b0;

    code = 4'b0110;
    wait_cycles(2);
    check_decode(code, {name, ": after the timeout"});
  endtask

  // Asynchronous reset while the given state counts
  task automatic reset_in_state(int reset_state);
    string name;

    name = $sformatf("reset in state %0d", reset_state);
    set_loop(model_ps);
    clear_records();
    gate_short = 1'b1;
    code = 4'b1011;
    pulse_start();
    expect_start(name);
    wait (dut.state == 3'(reset_state) && dut.phase == dut.RUN);
    repeat (3) @(posedge div_clk);
    #(CLOCK_PS / 4) rst_n = 1'b0;

    #10;
    check(!cal && !busy && !done && !error && in_sel && out_sel && x == 3'b000,
          $sformatf("%s: during reset cal %b busy %b done %b error %b in_sel %b out_sel %b x %b",
                    name, cal, busy, done, error, in_sel, out_sel, x));
    check_readout_zero({name, ": during reset"});
    wait_cycles(3);
    check(!cal && !busy && !done && !error && in_sel && out_sel && x == 3'b000,
          {name, ": outputs move while reset is held"});

    @(negedge clk) rst_n = 1'b1;
    #1;
    check(!cal && !busy && !done && !error && in_sel && out_sel && x == 3'b000,
          {name, ": outputs at release"});
    wait_cycles(2);
    check(!cal && !busy && !done && !error, {name, ": status after release"});
    check_decode(code, {name, ": after release"});
    check_readout_zero({name, ": after release"});
    expect_no_restart(40, {name, ": after release"});
  endtask

  // SEQUENCE

  initial begin
    read_periods("", model_ps);
    read_periods("slow_", slow_ps);
    set_loop(model_ps);
    foreach (model_ps[s])
      $display("state %0d: loop %.1f ps, divided %0d ps, slow loop %.1f ps", s, model_ps[s], 2 * half_ps[s], slow_ps[s]);

    // Reset
    #(3 * CLOCK_PS) rst_n = 1'b1;
    wait_cycles(2);
    check(!cal && !busy && !done && !error, "status after the first reset");
    check_readout_zero("after the first reset");

    // Decode outside calibration
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      wait_cycles(2);
      check_decode(code, "outside calibration");
      check(!cal, "cal outside calibration");
    end

    // Model periods, full and short gate
    calibrate("model, full gate", 1'b0, model_ps, 1'b1);
    calibrate("model, short gate", 1'b1, model_ps, 1'b0);

    // Slowest corner, a live loop that must not time out
    calibrate("slow loop, full gate", 1'b0, slow_ps, 1'b0);

    // start is ignored while busy
    set_loop(model_ps);
    clear_records();
    gate_short = 1'b1;
    pulse_start();
    expect_start("start while busy");
    wait (stored_state.size() == 2);
    pulse_start();
    wait_cycles(2);
    check(busy && dut.state == 3'd2, "start while busy: the running calibration restarted");
    wait_idle(6 * WATCHDOG_CYCLES);
    wait_cycles(2);
    check_results("start while busy", 1'b1, model_ps, 1'b0);
    expect_no_restart(3 * REST_CYCLES, "start while busy");

    // start held high past done, then a new edge inside the rest
    clear_records();
    @(negedge clk) start = 1'b1;
    expect_start("start held");
    wait_idle(6 * WATCHDOG_CYCLES);
    wait_cycles(2);
    check_results("start held", 1'b1, model_ps, 1'b0);
    expect_no_restart(200, "start held");
    @(negedge clk) start = 1'b0;
    clear_records();
    pulse_start();
    expect_start("start after release");
    wait_idle(6 * WATCHDOG_CYCLES);
    wait (!cal);
    wait_cycles(2);
    pulse_start();
    fork
      wait (cal);
      #(4 * REST_CYCLES * CLOCK_PS);
    join_any
    disable fork;
    #1;
    check(cal, "start in the rest after done: the start was lost");
    $display("start in the rest after done: cal low for %0d cycles", last_rest_cycles);
    check(last_rest_cycles >= REST_CYCLES && last_rest_cycles <= REST_CYCLES + 2,
          $sformatf("start in the rest after done: cal low for %0d cycles", last_rest_cycles));
    wait_idle(6 * WATCHDOG_CYCLES);
    wait_cycles(2);

    // Watchdog on a stopped loop, in a settle, in a gate and from the start
    stop_loop(2, 1'b0, 1'b0);
    stop_loop(4, 1'b1, 1'b0);
    stop_loop(-1, 1'b0, 1'b0);

    // Start inside the rest after a timeout, held high through the next one
    stop_loop(1, 1'b1, 1'b1);
    $display("start in the rest after a timeout: cal low for %0d cycles", rest_before_stop);
    check(rest_before_stop >= REST_CYCLES && rest_before_stop <= REST_CYCLES + 2,
          $sformatf("start in the rest after a timeout: cal low for %0d cycles", rest_before_stop));
    expect_no_restart(200, "start held through a timeout");
    @(negedge clk) start = 1'b0;
    set_loop(model_ps);
    clear_records();
    gate_short = 1'b1;
    pulse_start();
    expect_start("recovery after a timeout");
    wait_idle(6 * WATCHDOG_CYCLES);
    wait_cycles(2);
    check_results("recovery after a timeout", 1'b1, model_ps, 1'b0);

    // Asynchronous reset in every state
    for (int s = 0; s < 5; s++) reset_in_state(s);
    calibrate("recovery after reset", 1'b1, model_ps, 1'b0);

    $display("figure watchdog_cycles = %0d", longest_drop_cycles);
    $display("figure rest_cycles = %0d", shortest_rest_cycles);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

  // A bench that hangs is a failure too
  initial begin
    #(5_000_000_000);
    $display("FAIL at %0t ps: the bench did not finish", $time);
    $display("failures = %0d", failures + 1);
    $fatal(1, "sequencer bench timed out");
  end

endmodule
