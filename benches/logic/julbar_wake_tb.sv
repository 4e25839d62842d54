`timescale 1ns / 1ps

module julbar_wake_tb;

  localparam real PERIOD = 3.717;      // CLK_DIV8 at 269 MHz
  localparam int  QUALIFY_EDGES = 66;  // two synchroniser stages and 64 counts
  localparam real SETTLE = 0.1;        // check time after an edge or an input change
  localparam int  RANDOM_STEPS = 600;

  logic clk, pd, det;
  logic clk_ok, sleep;
  bit   clk_run = 1'b0;

  int failures = 0;
  int checks = 0;
  int ok_rises = 0;
  int seed = 20261;

  julbar_wake dut (
      .clk(clk),
      .pd(pd),
      .det(det),
      .clk_ok(clk_ok),
      .sleep(sleep)
  );

  // CLOCK
  // The divided clock stops at whatever level it had when the oscillator stops.
  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  // REFERENCE MODEL
  logic clear_model;
  int   edges = 0;
  assign clear_model = pd | ~det;

  always @(posedge clk or posedge clear_model)
    if (clear_model) edges = 0;
    else if (edges < 1000) edges = edges + 1;

  function automatic logic ok_model();
    return !clear_model && edges >= QUALIFY_EDGES;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0t ps: %s (pd %b det %b edges %0d clk_ok %b sleep %b)", $time, what, pd, det,
               edges, clk_ok, sleep);
  endtask

  task automatic compare(input string where);
    checks++;
    if (clk_ok !== ok_model()) fail({where, ": clk_ok differs from the qualifier count"});
    if (sleep !== (pd & ~ok_model())) fail({where, ": sleep is not pd and not clk_ok"});
  endtask

  // CHECK AFTER EVERY EDGE AND INPUT CHANGE
  always @(posedge clk) #(SETTLE) compare("clock edge");
  always @(pd or det) #(SETTLE) compare("input change");

  // SLEEP ORDER
  // The #0 lets the output assignments of the same time step settle, so a sleep that rises
  // in the same step as pd but ahead of the register clear is still caught.
  always @(posedge sleep) #0 if (clk_ok !== 1'b0) fail("sleep rose while clk_ok was high");
  always @(posedge clk_ok) begin
    ok_rises++;
    #0 if (sleep !== 1'b0) fail("clk_ok rose while sleep was high");
  end

  // STIMULUS HELPERS
  // Inputs move between clock edges, never on one, so the model and the design see one order.
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic mid_period(input real fraction);
    #(PERIOD * fraction);
  endtask

  task automatic start_clock();
    clk_run = 1'b1;
  endtask

  task automatic stop_clock(input logic level);
    clk_run = 1'b0;
    #(PERIOD);
    clk = level;
    #(PERIOD);
  endtask

  // Wait for clk_ok and count the rising edges from the last release of the clear.
  task automatic expect_qualify(input string what);
    int count;
    count = 0;
    while (clk_ok !== 1'b1 && count < 200) begin
      @(posedge clk);
      count++;
      #(SETTLE);
    end
    if (clk_ok !== 1'b1) fail({what, ": clk_ok never rose"});
  endtask

  task automatic expect_low(input string what);
    #(SETTLE);
    if (clk_ok !== 1'b0) fail({what, ": clk_ok still high"});
  endtask

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  int   step;
  int   choice;

  initial begin
    // POWER-UP ASLEEP
    // The inputs are applied after time zero, because the registers clear on an edge of
    // clear_n and an initialiser at time zero makes none.
    #1;
    clk = 1'b0;
    pd  = 1'b1;
    det = 1'b0;
    #(5 * PERIOD);
    compare("asleep");

    // WAKE, PD FIRST
    pd = 1'b0;
    #20;
    start_clock();
    wait_edges(10);
    mid_period(0.3);
    det = 1'b1;
    expect_qualify("first wake");

    // DET LOW WHILE AWAKE
    wait_edges(20);
    mid_period(0.5);
    det = 1'b0;
    expect_low("det low awake");
    if (sleep !== 1'b0) fail("sleep rose on det low with pd low");
    wait_edges(5);
    mid_period(0.7);
    det = 1'b1;
    expect_qualify("det back");

    // DET CHATTER DURING THE COUNT
    wait_edges(3);
    mid_period(0.2);
    det = 1'b0;
    wait_edges(2);
    mid_period(0.4);
    det = 1'b1;
    wait_edges(40);
    mid_period(0.6);
    det = 1'b0;
    mid_period(0.2);
    det = 1'b1;
    wait_edges(64);
    mid_period(0.1);
    det = 1'b0;
    wait_edges(1);
    mid_period(0.5);
    det = 1'b1;
    expect_qualify("det chatter");

    // PD PULSES WHILE AWAKE
    wait_edges(8);
    mid_period(0.45);
    pd = 1'b1;
    expect_low("pd pulse 40 ns");
    #40;
    pd = 1'b0;
    expect_qualify("after pd pulse 40 ns");
    wait_edges(4);
    mid_period(0.25);
    pd = 1'b1;
    mid_period(0.3);
    pd = 1'b0;
    expect_qualify("after pd pulse within a period");
    wait_edges(4);
    mid_period(0.5);
    pd = 1'b1;
    #0.02;
    pd = 1'b0;
    expect_qualify("after 20 ps pd pulse");

    // SLEEP, PD AND DET IN ONE PERIOD
    wait_edges(6);
    mid_period(0.2);
    pd = 1'b1;
    mid_period(0.3);
    det = 1'b0;
    stop_clock(1'b0);
    #100;
    compare("asleep, clock stopped low");
    pd = 1'b0;
    #30;
    start_clock();
    wait_edges(12);
    mid_period(0.6);
    det = 1'b1;
    expect_qualify("wake after sleep");

    wait_edges(6);
    mid_period(0.2);
    det = 1'b0;
    mid_period(0.3);
    pd = 1'b1;
    stop_clock(1'b1);
    #100;
    compare("asleep, clock stopped high");

    // WAKE, DET AND PD IN ONE PERIOD
    // The clock restarts while the clear still holds, then the release counts.
    start_clock();
    wait_edges(4);
    mid_period(0.1);
    det = 1'b1;
    mid_period(0.5);
    pd = 1'b0;
    expect_qualify("det then pd in one period");

    wait_edges(3);
    mid_period(0.5);
    pd = 1'b1;
    det = 1'b0;
    expect_low("pd and det at once");
    wait_edges(7);
    mid_period(0.15);
    pd = 1'b0;
    mid_period(0.5);
    det = 1'b1;
    expect_qualify("pd then det in one period");

    // CLOCK STOPPED WHILE CLEARED BY DET
    wait_edges(2);
    mid_period(0.5);
    det = 1'b0;
    stop_clock(1'b0);
    #200;
    compare("det low, clock stopped");
    det = 1'b1;
    #50;
    compare("det high, clock stopped");
    start_clock();
    expect_qualify("clock restarted after det");

    // RANDOM ORDERS
    // Random edges of pd and det, clock stops and restarts, and waits long enough to qualify.
    for (step = 0; step < RANDOM_STEPS; step++) begin
      choice = draw(8);
      case (choice)
        0, 1: pd = ~pd;
        2, 3: det = ~det;
        4: begin
          pd  = ~pd;
          mid_period(0.1 + 0.1 * draw(5));
          det = ~det;
        end
        5: if (clear_model && clk_run) stop_clock(draw(2));
           else start_clock();
        6: if (!clk_run) start_clock();
        7: ;
      endcase
      if (!clk_run && !clear_model) start_clock();
      if (clk_run) begin
        wait_edges(1 + draw(90));
        mid_period(0.05 + 0.1 * draw(9));
      end else begin
        #(1 + draw(50));
      end
    end

    // END
    if (ok_rises < 12) fail("too few clk_ok rises for the sequence");
    $display("checks = %0d", checks);
    $display("clk_ok_rises = %0d", ok_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
