// Divider /4 counter with its handshake
`timescale 1ps/1ps

module freq_count #(
  parameter int TIMEOUT = 32
) (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        clk_div4,
  input  logic        rst_div4_n,
  input  logic        clear,
  input  logic        start,
  input  logic [3:0]  window,
  output logic        busy,
  output logic        done,
  output logic [15:0] count
);

  typedef enum logic [1:0] {IDLE, GATE, FETCH} state_t;

  state_t      state;
  logic        gate;
  logic [15:0] cycles;
  logic        ready_ref;
  logic        ready_seen;
  logic [15:0] div_count;

  // reference side: gate for 2^window cycles, then fetch the held count.
  // A clear cuts the gate short and drops the result, but still waits for
  // the divider's toggle, so that a late toggle never ends the next count;
  // a start meanwhile waits its turn.
  logic       discard, pending;
  logic [3:0] pending_window;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state          <= IDLE;
      gate           <= 1'b0;
      cycles         <= '0;
      ready_seen     <= 1'b0;
      discard        <= 1'b0;
      pending        <= 1'b0;
      pending_window <= '0;
      done           <= 1'b0;
      count          <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        pending        <= 1'b1;
        pending_window <= window;
      end
      if (clear) pending <= 1'b0;

      case (state)
        IDLE: if ((start || pending) && !clear) begin
          state      <= GATE;
          gate       <= 1'b1;
          cycles     <= 16'd1 << (start ? window : pending_window);
          ready_seen <= ready_ref;
          pending    <= 1'b0;
        end

        GATE: if (clear || cycles == 16'd1) begin
          gate    <= 1'b0;
          state   <= FETCH;
          cycles  <= '0;
          discard <= clear;
        end else begin
          cycles <= cycles - 16'd1;
        end

        // the count holds from the toggle until the next gate; with no
        // divider clock at all (a dead ring) it reads zero
        FETCH: begin
          cycles <= cycles + 16'd1;
          if (clear) discard <= 1'b1;
          if (ready_ref != ready_seen || cycles == 16'(TIMEOUT)) begin
            count   <= (ready_ref != ready_seen) ? div_count : '0;
            done    <= !(discard || clear);
            discard <= 1'b0;
            state   <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign busy = (state != IDLE);

  // divider side: count while the synchronised gate is high, saturating at
  // 16'hffff. The count steps as four nibbles; the carry into nibble k
  // (ones[k]: every bit under nibble k is 1) is registered with the count,
  // from the count before the step, so that no path from one edge of the /4
  // tap to the next is longer than one nibble's increment and one 16-bit
  // compare (a plain 16-bit increment mapped as one ripple of carries missed
  // the /4 tap's period at the slow corner; doc/failures.md)
  logic gate_div, gate_last, ready;
  logic [3:1] ones;
  logic       full;

  sync2 u_gate_sync (.clk(clk_div4), .rst_n(rst_div4_n), .d(gate), .q(gate_div));

  // the bits under nibble k all 1 after a step: all 1 now but bit 0
  logic [3:1] ones_next;
  assign ones_next[1] = (div_count[3:0]  == 4'he);
  assign ones_next[2] = (div_count[7:0]  == 8'hfe);
  assign ones_next[3] = (div_count[11:0] == 12'hffe);

  always_ff @(posedge clk_div4 or negedge rst_div4_n) begin
    if (!rst_div4_n) begin
      gate_last <= 1'b0;
      ready     <= 1'b0;
      div_count <= '0;
      ones      <= '0;
      full      <= 1'b0;
    end else begin
      gate_last <= gate_div;
      if (gate_div && !gate_last) begin
        div_count <= 16'd1;
        ones      <= '0;
        full      <= 1'b0;
      end else if (gate_div) begin
        if (!full) begin
          div_count[3:0]   <= div_count[3:0] + 4'd1;
          if (ones[1]) div_count[7:4]   <= div_count[7:4] + 4'd1;
          if (ones[2]) div_count[11:8]  <= div_count[11:8] + 4'd1;
          if (ones[3]) div_count[15:12] <= div_count[15:12] + 4'd1;
          ones <= ones_next;
          full <= (div_count == 16'hfffe);
        end
      end else if (gate_last) begin
        ready <= ~ready;
      end
    end
  end

  sync2 u_ready_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ready), .q(ready_ref));

endmodule
