`timescale 1ns / 1ps

module julbar_wake_reset_tb;

  localparam real PERIOD = 3.717;  // CLK_DIV8 at 269 MHz
  localparam int  CASES = 5;
  localparam real SAMPLE = 0.05;

  // Every input and register starts unknown. Each case applies its first input at its own time
  // and in its own order, and then runs the same wake, det drop, pd pulse and sleep.
  logic [CASES-1:0] clk, pd, det;
  logic [CASES-1:0] clk_ok, sleep;
  bit   [CASES-1:0] applied;
  bit   [CASES-1:0] clk_run;
  int unknown_outputs = 0;
  int samples = 0;

  genvar index;
  generate
    for (index = 0; index < CASES; index++) begin : dut
      julbar_wake wake (
          .clk(clk[index]),
          .pd(pd[index]),
          .det(det[index]),
          .clk_ok(clk_ok[index]),
          .sleep(sleep[index])
      );
      always #(PERIOD / 2) if (clk_run[index]) clk[index] = ~clk[index];
    end
  endgenerate

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // SAMPLING
  // Samples fall between the input times, which sit on whole picoseconds of 1 ns steps.
  initial begin
    #(SAMPLE / 2 + 0.001);
    forever begin
      #(SAMPLE);
      for (int i = 0; i < CASES; i++)
        if (applied[i]) begin
          samples++;
          if (unknown(clk_ok[i]) || unknown(sleep[i])) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
              $display("UNKNOWN %.3f ns case %0d: clk_ok %b sleep %b", $realtime, i, clk_ok[i], sleep[i]);
          end
        end
    end
  end

  // SEQUENCE AFTER THE FIRST INPUT
  task automatic run_case(input int i);
    pd[i] = 1'b0;
    #20;
    clk_run[i] = 1'b1;
    #(10 * PERIOD + 0.3);
    det[i] = 1'b1;
    #(80 * PERIOD);
    if (clk_ok[i] !== 1'b1) $display("case %0d: clk_ok did not rise", i);
    det[i] = 1'b0;
    #(5 * PERIOD);
    det[i] = 1'b1;
    #(80 * PERIOD);
    pd[i] = 1'b1;
    #(2 * PERIOD);
    pd[i] = 1'b0;
    #(80 * PERIOD);
    pd[i] = 1'b1;
    det[i] = 1'b0;
    clk_run[i] = 1'b0;
    #(PERIOD);
    clk[i] = 1'b0;
    #100;
  endtask

  // FIRST INPUTS
  initial begin
    fork
      begin  // asleep, clock low
        #2;
        pd[0] = 1'b1; det[0] = 1'b0; clk[0] = 1'b0; applied[0] = 1'b1;
        #30;
        run_case(0);
      end
      begin  // awake at power-up, det low
        #3;
        pd[1] = 1'b0; det[1] = 1'b0; clk[1] = 1'b0; applied[1] = 1'b1;
        #30;
        run_case(1);
      end
      begin  // asleep with det high
        #4;
        pd[2] = 1'b1; det[2] = 1'b1; clk[2] = 1'b1; applied[2] = 1'b1;
        #30;
        det[2] = 1'b0;
        run_case(2);
      end
      begin  // pd first, det and the clock later
        #5;
        pd[3] = 1'b1; applied[3] = 1'b1;
        #7;
        det[3] = 1'b0;
        #5;
        clk[3] = 1'b0;
        run_case(3);
      end
      begin  // clock already running when the inputs arrive
        clk[4] = 1'b0;
        clk_run[4] = 1'b1;
        #(3 * PERIOD + 0.4);
        pd[4] = 1'b1; det[4] = 1'b0; applied[4] = 1'b1;
        #30;
        clk_run[4] = 1'b0;
        #(PERIOD);
        clk[4] = 1'b0;
        run_case(4);
      end
    join
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
