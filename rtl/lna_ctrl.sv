// Mode sequencer of the LNA bypass path.
// byp and pd_lv pass two-flop synchronisers, and a state machine turns the core off
// and waits T_DOWN cycles before it closes the bypass switch. Leaving bypass opens the
// switch for one cycle before the core wakes for T_WAKE cycles, and ready marks a
// settled gain or bypass mode. The state machine sits behind a clock gate that runs
// only during a transition or while a synchronised input asks for one.

`timescale 1ns/1ps

module lna_ctrl #(
  parameter int T_DOWN = 6,
  parameter int T_WAKE = 28
) (
  input  logic clk,
  input  logic rst_n,
  input  logic byp,
  input  logic pd_lv,
  output logic core_off,
  output logic sw_on,
  output logic ready
);

  localparam int COUNT_BITS = $clog2((T_WAKE > T_DOWN ? T_WAKE : T_DOWN) + 1);

  // State bits {core_off, sw_on, ready, open, counting}, so every output is a flop
  localparam logic [4:0] OFF    = 5'b100_00;
  localparam logic [4:0] WAKE   = 5'b000_01;
  localparam logic [4:0] GAIN   = 5'b001_00;
  localparam logic [4:0] DOWN   = 5'b100_01;
  localparam logic [4:0] BYPASS = 5'b111_00;
  localparam logic [4:0] OPEN   = 5'b100_10;

  logic [1:0] byp_sync, pd_sync;
  logic byp_s, pd_s;
  (* fsm_encoding = "none" *) logic [4:0] state;
  logic [4:0] state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic enable, gclk;

  // Synchronisers
  // The pd_lv stages reset to 1, so after reset the gated flops stay unclocked until
  // pd_lv has passed both stages. The release of rst_n therefore needs no
  // synchroniser of its own.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      byp_sync <= 2'b00;
      pd_sync <= 2'b11;
    end else begin
      byp_sync <= {byp_sync[0], byp};
      pd_sync <= {pd_sync[0], pd_lv};
    end

  assign byp_s = byp_sync[1];
  assign pd_s = pd_sync[1];

  // Next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    if (pd_s)
      state_next = OFF;
    else
      case (state)
        OFF: begin
          state_next = byp_s ? DOWN : WAKE;
          count_next = '0;
        end
        WAKE:
          if (count == COUNT_BITS'(T_WAKE - 1))
            state_next = GAIN;
        GAIN:
          if (byp_s) begin
            state_next = DOWN;
            count_next = '0;
          end
        DOWN:
          if (count == COUNT_BITS'(T_DOWN - 1))
            state_next = BYPASS;
        BYPASS:
          if (!byp_s)
            state_next = OPEN;
        OPEN: begin
          state_next = WAKE;
          count_next = '0;
        end
        default:
          state_next = OFF;
      endcase
  end

  // Clock gate
  // Unused encodings must enable the clock too, so that they fall back to OFF.
  always_comb
    case (state)
      OFF:     enable = !pd_s;
      GAIN:    enable = byp_s || pd_s;
      BYPASS:  enable = !byp_s || pd_s;
      default: enable = 1'b1;
    endcase

  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(enable));

  // State and count
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  assign core_off = state[4];
  assign sw_on = state[3];
  assign ready = state[2];

endmodule
