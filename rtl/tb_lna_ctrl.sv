// Random testbench of lna_ctrl against a cycle model of the mode table

`timescale 1ns/1ps

module tb_lna_ctrl;

  parameter int T_DOWN = 6;
  parameter int T_WAKE = 28;
  parameter int CYCLES = 40000;

  localparam real HALF_PERIOD = 12.5;
  localparam int RISE_LIMIT = 3 + 1 + T_DOWN + 1;
  localparam int FALL_LIMIT = 3 + 1 + 1 + T_WAKE + 1;

  logic clk = 1'b0;
  logic rst_n, byp, pd_lv;
  logic core_off, sw_on, ready;
  bit clock_running = 1'b1;
  int seed;

  lna_ctrl #(.T_DOWN(T_DOWN), .T_WAKE(T_WAKE)) dut (
    .clk(clk), .rst_n(rst_n), .byp(byp), .pd_lv(pd_lv),
    .core_off(core_off), .sw_on(sw_on), .ready(ready)
  );

  always #(HALF_PERIOD) if (clock_running) clk = !clk;

  function automatic int below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Reference model
  // The pd_lv stages start at 1 after reset, as in the RTL, so the model leaves off
  // two cycles after the release at the earliest.
  typedef enum {M_OFF, M_WAKE, M_GAIN, M_DOWN, M_BYPASS, M_OPEN} mode_t;
  mode_t mode;
  int dwell;
  logic [1:0] byp_stages, pd_stages;
  mode_t next_mode;
  logic model_core_off, model_sw_on, model_ready;

  function automatic mode_t following(mode_t now, logic byp_now, logic pd_now, int cycles);
    if (pd_now)
      return M_OFF;
    if (now == M_OFF && byp_now)
      return M_DOWN;
    if (now == M_OFF)
      return M_WAKE;
    if (now == M_WAKE && cycles >= T_WAKE)
      return M_GAIN;
    if (now == M_GAIN && byp_now)
      return M_DOWN;
    if (now == M_DOWN && cycles >= T_DOWN)
      return M_BYPASS;
    if (now == M_BYPASS && !byp_now)
      return M_OPEN;
    if (now == M_OPEN)
      return M_WAKE;
    return now;
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= M_OFF;
      dwell <= 0;
      byp_stages <= 2'b00;
      pd_stages <= 2'b11;
    end else begin
      next_mode = following(mode, byp_stages[1], pd_stages[1], dwell + 1);
      dwell <= next_mode == mode ? dwell + 1 : 0;
      mode <= next_mode;
      byp_stages <= {byp_stages[0], byp};
      pd_stages <= {pd_stages[0], pd_lv};
    end

  always_comb
    case (mode)
      M_WAKE:   {model_core_off, model_sw_on, model_ready} = 3'b000;
      M_GAIN:   {model_core_off, model_sw_on, model_ready} = 3'b001;
      M_BYPASS: {model_core_off, model_sw_on, model_ready} = 3'b111;
      default:  {model_core_off, model_sw_on, model_ready} = 3'b100;
    endcase

  wire model_quiet = (mode == M_OFF && pd_stages[1])
                  || (mode == M_GAIN && !byp_stages[1] && !pd_stages[1])
                  || (mode == M_BYPASS && byp_stages[1] && !pd_stages[1]);

  // Counts
  int failures, mismatches, overlaps, unknowns, early_switch, unsettled_ready;
  int clocked_settled, late_rise, late_fall, coverage_holes;
  int compared, gated_edges, gated_seen, off_cycles, on_cycles;
  int byp_changes, byp_pulses, byp_during_transition, pd_events, resets, clock_stops;
  int entries[6];
  int rise_count, rise_max, fall_count, fall_max;
  bit quiet_before;

  task automatic fail(input string text);
    failures++;
    if (failures <= 20)
      $display("FAIL %t: %s", $realtime, text);
  endtask

  always @(posedge dut.gclk) gated_edges++;

  always @(mode) entries[int'(mode)]++;

  // Switch and core never on together, checked at every change
  always @(core_off or sw_on)
    if (sw_on === 1'b1 && core_off !== 1'b1) begin
      overlaps++;
      fail("sw_on high while core_off is low");
    end

  // Cycle checks at the falling clock edge, away from input changes and outputs
  always @(negedge clk) begin
    compared++;

    if ((^{core_off, sw_on, ready}) === 1'bx) begin
      unknowns++;
      fail($sformatf("unknown output %b%b%b", core_off, sw_on, ready));
    end

    if ({core_off, sw_on, ready} !== {model_core_off, model_sw_on, model_ready}) begin
      mismatches++;
      fail($sformatf("outputs %b%b%b, model %s wants %b%b%b", core_off, sw_on, ready,
                     mode.name(), model_core_off, model_sw_on, model_ready));
    end

    if (sw_on === 1'b1 && off_cycles < T_DOWN) begin
      early_switch++;
      fail($sformatf("sw_on high after %0d cycles of core_off", off_cycles));
    end

    if (ready === 1'b1 && !(core_off === 1'b0 && sw_on === 1'b0 && on_cycles >= T_WAKE)
                       && !(core_off === 1'b1 && sw_on === 1'b1)) begin
      unsettled_ready++;
      fail($sformatf("ready with outputs %b%b after %0d cycles on", core_off, sw_on, on_cycles));
    end

    if (quiet_before && gated_edges != gated_seen) begin
      clocked_settled++;
      fail($sformatf("gated clock runs in settled mode %s", mode.name()));
    end
    gated_seen = gated_edges;
    quiet_before = model_quiet;

    off_cycles = core_off === 1'b1 ? off_cycles + 1 : 0;
    on_cycles = core_off === 1'b0 ? on_cycles + 1 : 0;
  end

  // Latency from a byp change in a settled mode to ready in the new mode
  int rise_edges = -1, fall_edges = -1;

  always @(byp or pd_lv or rst_n) begin
    rise_edges = -1;
    fall_edges = -1;
    if (rst_n === 1'b1 && pd_lv === 1'b0 && model_quiet && byp_stages[0] == byp_stages[1]) begin
      if (byp === 1'b1 && mode == M_GAIN && !byp_stages[0])
        rise_edges = 0;
      if (byp === 1'b0 && mode == M_BYPASS && byp_stages[0])
        fall_edges = 0;
    end
  end

  always @(posedge clk) begin
    if (rise_edges >= 0)
      rise_edges++;
    if (fall_edges >= 0)
      fall_edges++;
  end

  always @(negedge clk) begin
    if (rise_edges >= 0 && ready === 1'b1 && sw_on === 1'b1) begin
      rise_count++;
      if (rise_edges > rise_max)
        rise_max = rise_edges;
      rise_edges = -1;
    end else if (rise_edges > RISE_LIMIT) begin
      late_rise++;
      fail($sformatf("no bypass ready %0d cycles after byp rose", RISE_LIMIT));
      rise_edges = -1;
    end

    if (fall_edges >= 0 && ready === 1'b1 && core_off === 1'b0) begin
      fall_count++;
      if (fall_edges > fall_max)
        fall_max = fall_edges;
      fall_edges = -1;
    end else if (fall_edges > FALL_LIMIT) begin
      late_fall++;
      fail($sformatf("no gain ready %0d cycles after byp fell", FALL_LIMIT));
      fall_edges = -1;
    end
  end

  // Stimulus
  // Every input change lands 2 to 22 ns after a rising edge, clear of both clock
  // edges, so the model and the RTL sample the same values.
  task automatic settle_time();
    #(2 + below(21));
  endtask

  task automatic to_offset(input int offset, input int edges);
    if (edges == 0) begin
      #(1 + below(3));
    end else begin
      repeat (edges) @(posedge clk);
      #(offset);
    end
  endtask

  task automatic change_byp();
    if (mode == M_WAKE || mode == M_DOWN || mode == M_OPEN)
      byp_during_transition++;
    byp_changes++;
    byp = !byp;
  endtask

  task automatic pulse_byp();
    byp_pulses++;
    change_byp();
    to_offset(2 + below(21), below(3));
    byp = !byp;
  endtask

  task automatic pulse_pd();
    pd_events++;
    pd_lv = 1'b1;
    to_offset(2 + below(21), below(2) ? below(3) : below(60));
    pd_lv = 1'b0;
  endtask

  task automatic pulse_reset();
    resets++;
    rst_n = 1'b0;
    to_offset(2 + below(21), below(2) ? below(3) : below(10));
    rst_n = 1'b1;
  endtask

  // The clock stops low, and byp can move while it is stopped.
  task automatic stop_clock();
    clock_stops++;
    @(negedge clk);
    clock_running = 1'b0;
    #(25 * (1 + below(200)));
    if (below(3) == 0)
      change_byp();
    #(25 * (1 + below(20)) + 5);
    clock_running = 1'b1;
  endtask

  int busy_left, calm_wait;

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "no +seed=N given");
    $timeformat(-9, 1, " ns", 0);
    $display("seed = %0d", seed);
    $display("t_down = %0d", T_DOWN);
    $display("t_wake = %0d", T_WAKE);

    rst_n = 1'b0;
    byp = 1'b0;
    pd_lv = 1'b0;
    repeat (3) @(posedge clk);
    settle_time();
    rst_n = 1'b1;

    while (compared < CYCLES) begin
      @(posedge clk);
      settle_time();

      // Busy stretches move byp every few cycles, mostly within transitions
      if (busy_left > 0) begin
        busy_left--;
        case (below(8))
          0, 1, 2: change_byp();
          3:       pulse_byp();
          default: ;
        endcase
      end else if (calm_wait > 0) begin
        calm_wait--;
      end else begin
        calm_wait = below(4) == 0 ? below(6) : 2 * T_WAKE + below(3 * T_WAKE);
        case (below(40))
          0:       busy_left = 5 + below(30);
          1, 2:    pulse_pd();
          3:       pulse_reset();
          4, 5:    stop_clock();
          6, 7, 8: pulse_byp();
          default: change_byp();
        endcase
      end
    end

    // Coverage
    if (entries[int'(M_BYPASS)] < 10 || entries[int'(M_OPEN)] < 10 || entries[int'(M_GAIN)] < 10)
      coverage_holes++;
    if (rise_count < 10 || fall_count < 10 || byp_during_transition < 10)
      coverage_holes++;
    if (pd_events == 0 || resets == 0 || clock_stops == 0)
      coverage_holes++;
    if (coverage_holes)
      fail($sformatf("%0d coverage holes", coverage_holes));

    $display("cycles = %0d", compared);
    $display("gated_clock_edges = %0d", gated_edges);
    $display("entries_wake = %0d", entries[int'(M_WAKE)]);
    $display("entries_gain = %0d", entries[int'(M_GAIN)]);
    $display("entries_down = %0d", entries[int'(M_DOWN)]);
    $display("entries_bypass = %0d", entries[int'(M_BYPASS)]);
    $display("entries_open = %0d", entries[int'(M_OPEN)]);
    $display("byp_changes = %0d", byp_changes);
    $display("byp_pulses = %0d", byp_pulses);
    $display("byp_during_transition = %0d", byp_during_transition);
    $display("pd_events = %0d", pd_events);
    $display("resets = %0d", resets);
    $display("clock_stops = %0d", clock_stops);
    $display("byp_rise_to_ready_max = %0d", rise_max);
    $display("byp_rise_measured = %0d", rise_count);
    $display("byp_fall_to_ready_max = %0d", fall_max);
    $display("byp_fall_measured = %0d", fall_count);
    $display("mismatches = %0d", mismatches);
    $display("overlaps = %0d", overlaps);
    $display("early_switch = %0d", early_switch);
    $display("unsettled_ready = %0d", unsettled_ready);
    $display("clocked_settled = %0d", clocked_settled);
    $display("late_rise = %0d", late_rise);
    $display("late_fall = %0d", late_fall);
    $display("unknowns = %0d", unknowns);
    $display("coverage_holes = %0d", coverage_holes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
