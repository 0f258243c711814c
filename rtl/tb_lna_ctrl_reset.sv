// Reset testbench of lna_ctrl: outputs known and off from time 0 with unknown inputs

`timescale 1ns/1ps

module tb_lna_ctrl_reset;

  parameter int T_DOWN = 6;
  parameter int T_WAKE = 28;
  parameter int CYCLES = 400;

  logic clk, rst_n, byp, pd_lv;
  logic core_off, sw_on, ready;
  bit in_reset, clock_running;
  int seed, unknown_outputs, failures, samples, reset_samples;

  lna_ctrl #(.T_DOWN(T_DOWN), .T_WAKE(T_WAKE)) dut (
    .clk(clk), .rst_n(rst_n), .byp(byp), .pd_lv(pd_lv),
    .core_off(core_off), .sw_on(sw_on), .ready(ready)
  );

  function automatic int below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Clock unknown for the first 3 ns, then 40 MHz
  initial begin
    clk = 1'bx;
    #3 clk = 1'b0;
    forever #12.5 if (clock_running) clk = !clk;
  end

  // Output samples every 0.5 ns from 0.25 ns on
  initial begin
    #0.25;
    forever begin
      samples++;
      if ((^{core_off, sw_on, ready}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("FAIL %t: outputs %b%b%b", $realtime, core_off, sw_on, ready);
      end
      if (in_reset) begin
        reset_samples++;
        if ({core_off, sw_on, ready} !== 3'b100) begin
          failures++;
          if (failures <= 10)
            $display("FAIL %t: outputs %b%b%b in reset", $realtime, core_off, sw_on, ready);
        end
      end
      #0.5;
    end
  end

  task automatic random_inputs(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(2 + below(21));
      byp = below(2);
      pd_lv = below(6) == 0;
    end
  endtask

  // The reset is asserted together with unknown inputs, held through known ones,
  // and asserted again while the block runs.
  task automatic hold_reset(input int cycles);
    rst_n = 1'b0;
    in_reset = 1'b1;
    byp = 1'bx;
    pd_lv = 1'bx;
    repeat (cycles) @(posedge clk);
    #(2 + below(21));
    random_inputs(3 + below(5));
    @(posedge clk);
    #(2 + below(21));
    in_reset = 1'b0;
    rst_n = 1'b1;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "no +seed=N given");
    $display("seed = %0d", seed);
    $timeformat(-9, 2, " ns", 0);
    clock_running = 1'b1;
    rst_n = 1'b0;
    in_reset = 1'b1;
    byp = 1'bx;
    pd_lv = 1'bx;
    #2;
    hold_reset(4);

    while (samples < 2 * 25 * CYCLES) begin
      random_inputs(2 * T_WAKE + below(T_WAKE));
      #(below(10));
      hold_reset(1 + below(4));
    end

    $display("samples = %0d", samples);
    $display("reset_samples = %0d", reset_samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
