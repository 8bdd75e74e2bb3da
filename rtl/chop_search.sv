// Chopped ladder search of the detector
`timescale 1ps/1ps

module chop_search #(
  parameter int SEL_SETTLE    = 4,
  parameter int LADDER_SETTLE = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic [2:0] select,
  input  logic       cmp_out,
  output logic [2:0] sel,
  output logic       pol,
  output logic       swap,
  output logic       cmp_clk,
  output logic [5:0] ladder,
  output logic       busy,
  output logic       done,
  output logic [8:0] sum
);

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

  state_t     state;
  logic [1:0] phase;
  logic [2:0] step;
  logic [5:0] code;
  logic [2:0] wait_cycles;

  // decision with the swap undone: 1 when vdet is above vref
  logic       above;
  logic [5:0] kept;
  assign above = cmp_out ^ swap;
  assign kept  = above ? ladder : code;

  // run one 6-bit search in each chop state (swap, pol) = 00, 10, 01, 11
  // and sum the codes. A code read with pol = 1 is mirrored as 64 - k: the
  // sum is then four times the reading, the comparator and detector
  // offsets cancel, and so does the half step that each search truncates.
  // An XOR reading (sel2 = 0) exchanges its two inputs with the swap (sel0),
  // so that a delay difference between the detector's input paths cancels
  // too; the detector then settles again at each chop state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= '0;
      step        <= '0;
      code        <= '0;
      wait_cycles <= '0;
      sel         <= '0;
      pol         <= 1'b0;
      swap        <= 1'b0;
      cmp_clk     <= 1'b0;
      ladder      <= 6'd32;
      done        <= 1'b0;
      sum         <= '0;
    end else if (clear) begin
      state   <= IDLE;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          sel         <= select;
          phase       <= '0;
          pol         <= 1'b0;
          swap        <= 1'b0;
          code        <= '0;
          step        <= 3'd5;
          ladder      <= 6'd32;
          sum         <= '0;
          wait_cycles <= 3'(SEL_SETTLE - 1);
          state       <= SETTLE;
        end

        // settle the detector or the ladder, then clock the comparator
        SETTLE: if (wait_cycles == '0) begin
          cmp_clk <= 1'b1;
          state   <= DECIDE;
        end else begin
          wait_cycles <= wait_cycles - 3'd1;
        end

        // sample the latched decision one cycle after the clock
        DECIDE: begin
          cmp_clk <= 1'b0;
          if (step != '0) begin
            code        <= kept;
            ladder      <= kept | (6'd1 << (step - 3'd1));
            step        <= step - 3'd1;
            wait_cycles <= 3'(LADDER_SETTLE - 1);
            state       <= SETTLE;
          end else begin
            sum <= sum + (pol ? 9'd64 - 9'(kept) : 9'(kept));
            if (phase == 2'd3) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              phase       <= phase + 2'd1;
              swap        <= ~swap;
              pol         <= pol ^ phase[0];
              sel[0]      <= sel[0] ^ ~sel[2];
              code        <= '0;
              step        <= 3'd5;
              ladder      <= 6'd32;
              wait_cycles <= (phase[0] || !sel[2]) ? 3'(SEL_SETTLE - 1) : 3'(LADDER_SETTLE - 1);
              state       <= SETTLE;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign busy = (state != IDLE);

endmodule
