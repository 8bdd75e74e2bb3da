// Frequency, duty and quadrature monitor
`timescale 1ps/1ps

module monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        quick,
  input  logic        pair,
  input  logic        keep,
  input  logic [3:0]  window,
  output logic        count_start,
  output logic [3:0]  count_window,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic        search_start,
  output logic [2:0]  search_select,
  input  logic        search_done,
  input  logic [8:0]  search_sum,
  output logic        busy,
  output logic        done,
  output logic        finished,
  output logic [15:0] freq,
  output logic [31:0] duty,
  output logic [15:0] qerr
);

  typedef enum logic [1:0] {IDLE, FREQ, SEARCH} state_t;

  state_t     state;
  logic [5:0][8:0] sums;

  // whole steps from a sum of four codes: (sum - 128) / 4, rounded
  function automatic logic [7:0] steps(input logic signed [11:0] quarters);
    logic signed [11:0] rounded;
    rounded = (quarters + 12'sd2) >>> 2;
    return rounded[7:0];
  endfunction

  function automatic logic signed [11:0] centred(input logic [8:0] sum);
    return $signed({3'b0, sum}) - 12'sd128;
  endfunction

  // readings: duty of I, Q, Ib, Qb; XOR of I/Q and Ib/Qb, less the
  // pair's duty difference
  assign duty[7:0]   = steps(centred(sums[0]));
  assign duty[15:8]  = steps(centred(sums[1]));
  assign duty[23:16] = steps(centred(sums[2]));
  assign duty[31:24] = steps(centred(sums[3]));
  assign qerr[7:0]   = steps(centred(sums[4]) - (centred(sums[1]) - centred(sums[0])));
  assign qerr[15:8]  = steps(centred(sums[5]) - (centred(sums[3]) - centred(sums[2])));

  assign count_window = window;
  assign busy = (state != IDLE);

  // selection for reading n: duty 100..111 first, then XOR 000 and 010
  function automatic logic [2:0] selection(input logic [2:0] n);
    case (n)
      3'd0:    return 3'b100;
      3'd1:    return 3'b101;
      3'd2:    return 3'b110;
      3'd3:    return 3'b111;
      3'd4:    return 3'b000;
      default: return 3'b010;
    endcase
  endfunction

  logic [2:0] reading;
  logic       quick_run;

  // qerr alone: the pair's two duties and its XOR, no frequency count;
  // with keep, the XOR alone against the pair's last duty readings
  function automatic logic [2:0] first(input logic fast, input logic ibqb, input logic xor_only);
    if (fast && xor_only) return ibqb ? 3'd5 : 3'd4;
    return fast && ibqb ? 3'd2 : 3'd0;
  endfunction

  function automatic logic last(input logic [2:0] n, input logic fast);
    return n == 3'd5 || (fast && n == 3'd4);
  endfunction

  function automatic logic [2:0] next(input logic [2:0] n, input logic fast);
    if (fast && n[0]) return n == 3'd1 ? 3'd4 : 3'd5;
    return n + 3'd1;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      reading       <= '0;
      quick_run     <= 1'b0;
      count_start   <= 1'b0;
      search_start  <= 1'b0;
      search_select <= '0;
      done          <= 1'b0;
      finished      <= 1'b0;
      freq          <= '0;
      for (int i = 0; i < 6; i++) sums[i] <= 9'd128;
    end else if (clear) begin
      state        <= IDLE;
      count_start  <= 1'b0;
      search_start <= 1'b0;
      done         <= 1'b0;
    end else begin
      count_start  <= 1'b0;
      search_start <= 1'b0;
      done         <= 1'b0;
      case (state)
        IDLE: if (start) begin
          finished  <= 1'b0;
          quick_run <= quick;
          if (quick) begin
            reading       <= first(1'b1, pair, keep);
            search_select <= selection(first(1'b1, pair, keep));
            search_start  <= 1'b1;
            state         <= SEARCH;
          end else begin
            count_start <= 1'b1;
            state       <= FREQ;
          end
        end

        // divider count over 2^window reference cycles
        FREQ: if (count_done) begin
          freq          <= count;
          reading       <= '0;
          search_select <= selection(3'd0);
          search_start  <= 1'b1;
          state         <= SEARCH;
        end

        // four duties, then the two XOR phases
        SEARCH: if (search_done) begin
          sums[reading] <= search_sum;
          if (last(reading, quick_run)) begin
            done     <= 1'b1;
            finished <= 1'b1;
            state <= IDLE;
          end else begin
            reading       <= next(reading, quick_run);
            search_select <= selection(next(reading, quick_run));
            search_start  <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
