// Control decode and start-up delay calibration for the Borlag line.
module borlag_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        gate_short,
    input  logic [3:0]  code,
    input  logic        div_clk,
    output logic        in_sel,
    output logic        out_sel,
    output logic        cal,
    output logic [2:0]  x,
    output logic        busy,
    output logic        done,
    output logic        error,
    input  logic [2:0]  rd_sel,
    output logic [15:0] rd_data
);

  localparam int COUNT_WIDTH = 12;
  localparam int WATCHDOG_WIDTH = 12;
  localparam logic [WATCHDOG_WIDTH-1:0] WATCHDOG_LAST = 12'd4094;  // cal is low by cycle 4096
  localparam int REST_WIDTH = 5;
  localparam logic [REST_WIDTH-1:0] REST_LAST = 5'd19;  // cal stays low for 20 cycles
  localparam logic [2:0] LAST_STATE = 3'd4;

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    RUN,
    STORE
  } phase_t;

  phase_t                    phase;
  logic   [2:0]              state;  // 0 reference, 1 to 4 bits 0 to 3
  logic                      short_gate;
  logic                      arm;
  logic   [COUNT_WIDTH-1:0]  count;
  logic   [COUNT_WIDTH-1:0]  reference;
  logic   [WATCHDOG_WIDTH-1:0] watchdog;
  logic   [REST_WIDTH-1:0]   rest;  // cycles since the last calibration ended
  logic                      start_previous;
  logic                      start_pending;
  logic                      start_edge;
  logic   [COUNT_WIDTH:0]    bit_delay[4];  // count less reference, two's complement

  // DIVIDED-CLOCK DOMAIN

  // The block counter is a Galois LFSR (x^8 + x^6 + x^5 + x^4 + 1) with XNOR
  // taps, so its clear state of zero lies on the 255-state cycle and all ones
  // is the lock-up state. A block is four divided cycles.
  function automatic logic [7:0] advance(logic [7:0] blocks);
    logic top;
    top = blocks[7];
    return {blocks[6], !(blocks[5] ^ top), !(blocks[4] ^ top), !(blocks[3] ^ top), blocks[2:0], top};
  endfunction

  function automatic logic [7:0] block_state(int steps);
    logic [7:0] blocks;
    blocks = '0;
    for (int i = 0; i < steps; i++) blocks = advance(blocks);
    return blocks;
  endfunction

  // The terminal state is compared into hit, taken into last_block at one
  // block step and acted on at the next, so a phase of N blocks has state N-2
  // as its terminal state. The full gate of 256 blocks needs state 254, the
  // last one before the cycle returns to zero.
  localparam logic [7:0] SETTLE_FULL = block_state(64 / 4 - 2);
  localparam logic [7:0] GATE_FULL = block_state(1024 / 4 - 2);
  localparam logic [7:0] SHORT = block_state(8 / 4 - 2);

  // gate_short is sampled at start and held for the whole calibration, so the
  // divided-clock domain reads short_gate as a static level.
  logic [1:0] arm_sync;
  logic       armed;
  logic       acknowledge;
  logic       running;
  logic       block_end;
  logic [1:0] prescale;
  logic       advance_block;  // the next edge advances the block counter
  logic       hold_block;  // the next edge holds it, otherwise it clears
  logic       finish;  // the next edge ends the settle or the gate
  logic [7:0] blocks;
  logic [7:0] block_limit;
  logic       hit;  // blocks holds the terminal state
  logic       last_block;
  logic       gating;  // settle done, gate open or over
  logic       window;

  assign armed = arm_sync[1];
  assign running = !(gating && !window);
  assign block_end = armed && running && prescale == 2'd2;
  assign block_limit = short_gate ? SHORT : (gating ? GATE_FULL : SETTLE_FULL);

  // The block counter's controls are decoded a cycle ahead into flops of
  // their own, so each LFSR bit sees one tap and a select. Decoded in the same
  // cycle, they left no setup slack at 1.4 ns in the slow library.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      arm_sync      <= '0;
      acknowledge   <= 1'b0;
      prescale      <= '0;
      advance_block <= 1'b0;
      hold_block    <= 1'b0;
      finish        <= 1'b0;
      blocks        <= '0;
      hit           <= 1'b0;
      last_block    <= 1'b0;
      gating        <= 1'b0;
      window        <= 1'b0;
    end else begin
      arm_sync    <= {arm_sync[0], arm};
      acknowledge <= armed;

      advance_block <= arm_sync[0] && block_end && !last_block;
      hold_block    <= arm_sync[0] && !block_end;
      finish        <= block_end && last_block;

      if (!armed) prescale <= '0;
      else if (running) prescale <= prescale + 2'd1;

      // advance_block and hold_block are never high together, so the next
      // state is a plain AND-OR and neither select waits for the other.
      blocks     <= ({8{advance_block}} & advance(blocks)) | ({8{hold_block}} & blocks);
      last_block <= (advance_block && hit) || (hold_block && last_block);
      hit        <= blocks == block_limit;

      if (!armed) begin
        gating <= 1'b0;
        window <= 1'b0;
      end else if (finish) begin
        gating <= 1'b1;
        window <= !gating;
      end
    end
  end

  // SYNCHRONISERS

  logic [1:0] window_sync;
  logic [1:0] acknowledge_sync;
  logic       window_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_sync      <= '0;
      acknowledge_sync <= '0;
      window_seen      <= 1'b0;
    end else begin
      window_sync      <= {window_sync[0], window};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      window_seen      <= window_sync[1];
    end
  end

  // START

  // A start edge that comes while cal rests is held until the rest is over.
  // Reset leaves the rest complete, so a start right after reset is taken at
  // once, and start already high at release counts as an edge. A reset that
  // cuts a calibration short must itself last 100 ns to reopen the
  // comparator's start window.
  assign start_edge = start && !start_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_previous <= 1'b0;
      start_pending  <= 1'b0;
    end else begin
      start_previous <= start;
      if (busy) start_pending <= 1'b0;
      else if (start_edge) start_pending <= 1'b1;
    end
  end

  // SEQUENCER

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      state      <= '0;
      short_gate <= 1'b0;
      arm        <= 1'b0;
      count      <= '0;
      reference  <= '0;
      watchdog   <= '0;
      rest       <= REST_LAST;
      busy       <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
      for (int i = 0; i < 4; i++) bit_delay[i] <= '0;
    end else if (phase == IDLE) begin
      if (rest != REST_LAST) begin
        rest <= rest + 1'b1;
      end else if (start_edge || start_pending) begin
        phase      <= WAIT;
        state      <= '0;
        short_gate <= gate_short;
        watchdog   <= '0;
        busy       <= 1'b1;
        done       <= 1'b0;
        error      <= 1'b0;
      end
    end else if (watchdog == WATCHDOG_LAST) begin
      phase <= IDLE;
      arm   <= 1'b0;
      rest  <= '0;
      busy  <= 1'b0;
      error <= 1'b1;
    end else begin
      watchdog <= watchdog + 1'b1;

      case (phase)
        WAIT: begin
          if (!acknowledge_sync[1] && !window_sync[1]) begin
            phase <= RUN;
            arm   <= 1'b1;
            count <= '0;
          end
        end

        RUN: begin
          if (window_sync[1]) count <= count + 1'b1;
          if (window_seen && !window_sync[1]) begin
            phase <= STORE;
            arm   <= 1'b0;
          end
        end

        STORE: begin
          // The difference is taken here rather than at the readout, so that
          // rd_sel reaches rd_data through a multiplexer alone within the
          // port budgets.
          if (state == '0) reference <= count;
          else bit_delay[state-1] <= {1'b0, count} - {1'b0, reference};

          watchdog <= '0;
          if (state == LAST_STATE) begin
            phase <= IDLE;
            rest  <= '0;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else begin
            phase <= WAIT;
            state <= state + 3'd1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // CONTROL DECODE

  logic [3:0] line_code;

  always_comb begin
    if (busy) line_code = (state == '0) ? 4'b0000 : 4'(1 << (state - 3'd1));
    else line_code = code;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_sel  <= 1'b1;
      out_sel <= 1'b1;
      x       <= '0;
      cal     <= 1'b0;
    end else begin
      in_sel  <= !line_code[0];
      out_sel <= !line_code[3];
      x       <= line_code[2:0] ^ line_code[3:1];
      cal     <= busy;
    end
  end

  // READOUT

  // rd_sel is taken into flops, so rd_data follows it after the next rising
  // edge of clk. A multiplexer for the reference count behind the bare port
  // left the rd_sel to rd_data path short of its budget at the slow corner.
  logic [2:0] read_select;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) read_select <= '0;
    else read_select <= rd_sel;
  end

  always_comb begin
    case (read_select)
      3'd0, 3'd1, 3'd2, 3'd3: rd_data = 16'($signed(bit_delay[read_select[1:0]]));
      3'd4: rd_data = 16'(reference);
      default: rd_data = '0;
    endcase
  end

endmodule
