// Self-checking bench of the sequencer against a cycle model written from the plan's arithmetic.
// Random one-hot selections, comparator 7 values, trims and test-mode changes drive both, and
// every output is compared on every clock. A second part asserts RSTN at random times and counts
// outputs that are unknown once reset has been applied.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int CONVERSIONS = 1500;
  localparam int RESETS = 200;

  logic        clk = 1'b0;
  logic        rstn = 1'b1;
  logic        test = 1'b0;
  logic [4:0]  trim_in = 5'd16;
  logic [14:0] sel = 15'd0;
  logic        c7 = 1'b0;
  logic [3:0]  next_phase;
  logic [8:0]  d;
  logic        dv;
  logic        force_mid;
  logic [4:0]  trim;

  sequencer dut (
    .CLK(clk), .RSTN(rstn), .TEST(test), .TRIM_IN(trim_in), .SEL(sel), .C7(c7),
    .NEXT_PHASE(next_phase), .D(d), .DV(dv), .FORCE(force_mid), .TRIM(trim)
  );

  always #12.5 clk = ~clk;

  // Cycle model
  // phase: 0 track, 1..3 decisions. A decision is taken at the edge that ends its phase.
  int model_phase;
  int model_levels[3];
  bit model_first7;
  bit model_second7;
  bit model_started;
  bit model_test;
  int model_trim;
  int model_d;
  bit model_dv;

  function automatic int level_of(logic [14:0] select);
    int found;
    found = 0;
    for (int index = 0; index < 15; index++)
      if (select[index]) found = index - 7;
    return found;
  endfunction

  function automatic int code_of(int first, int second, int third);
    int raw;
    raw = 64 * first + 8 * second + third;
    return (raw + 512) / 2;
  endfunction

  task automatic model_reset();
    model_phase = 3;
    model_levels = '{0, 0, 0};
    model_first7 = 1'b0;
    model_second7 = 1'b0;
    model_started = 1'b0;
    model_test = 1'b0;
    model_trim = 16;
    model_d = 0;
    model_dv = 1'b0;
  endtask

  task automatic model_edge(logic [14:0] select, logic comparator7, logic test_pin, logic [4:0] trim_pin);
    model_dv = 1'b0;
    if (model_phase >= 1) model_levels[model_phase - 1] = level_of(select);
    if (model_phase == 1) begin
      model_first7 = comparator7;
      model_started = 1'b1;
    end
    if (model_phase == 2) model_second7 = comparator7;
    if (model_phase == 3) begin
      if (model_started) begin
        model_dv = 1'b1;
        model_d = model_test ? {model_second7, model_first7}
                             : code_of(model_levels[0], model_levels[1], model_levels[2]);
      end
      model_test = test_pin;
      model_trim = trim_pin;
      model_phase = 0;
    end else begin
      model_phase = model_phase + 1;
    end
  endtask

  function automatic logic [3:0] model_next();
    int following;
    following = (model_phase == 3) ? 0 : model_phase + 1;
    return 4'b0001 << following;
  endfunction

  // Checks
  int failures = 0;
  int compared = 0;
  int cycles = 0;

  task automatic compare();
    if (d !== model_d[8:0] || dv !== model_dv || force_mid !== model_test || trim !== model_trim[4:0]
        || next_phase !== model_next()) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t: D %0d/%0d DV %b/%b FORCE %b/%b TRIM %0d/%0d NEXT %b/%b", $time,
                 d, model_d, dv, model_dv, force_mid, model_test, trim, model_trim, next_phase,
                 model_next());
    end
    if (dv === 1'b1 && model_dv) compared++;
  endtask

  // Stimulus
  // A selection is one-hot, or now and then empty, as a comparator that never resolved gives.
  function automatic logic [14:0] random_selection();
    if ($urandom_range(99) < 3) return 15'd0;
    return 15'd1 << $urandom_range(14);
  endfunction

  int unknown = 0;

  // Each output on its own: Icarus has misjudged $isunknown on a concatenation of them.
  function automatic bit outputs_unknown();
    return $isunknown(next_phase) || $isunknown(d) || $isunknown(dv) || $isunknown(force_mid)
           || $isunknown(trim);
  endfunction
  int seed;

  initial begin
    seed = 20261222;
    void'($urandom(seed));
    model_reset();

    // reset from power-up, where every register is unknown
    #($urandom_range(1, 20));
    rstn = 1'b0;
    #1 if (outputs_unknown()) begin
      unknown++;
      $display("unknown output after the power-up reset");
    end

    // conversions
    repeat (2) @(negedge clk);
    rstn = 1'b1;
    while (compared < CONVERSIONS) begin
      sel = random_selection();
      c7 = $urandom_range(1);
      if ($urandom_range(99) < 10) test = ~test;
      if ($urandom_range(99) < 20) trim_in = $urandom_range(31);
      @(posedge clk);
      model_edge(sel, c7, test, trim_in);
      #1 compare();
      cycles++;
      if (cycles > 20 * CONVERSIONS) begin
        $display("only %0d conversions compared in %0d cycles", compared, cycles);
        break;
      end
      @(negedge clk);
    end

    // reset at random times, also between clock edges
    for (int trial = 0; trial < RESETS; trial++) begin
      repeat ($urandom_range(1, 9)) @(negedge clk);
      #($urandom_range(1, 24));
      rstn = 1'b0;
      #($urandom_range(1, 30));
      if (outputs_unknown()) begin
        unknown++;
        if (unknown <= 10) $display("unknown output in reset at %0t", $time);
      end
      @(negedge clk);
      rstn = 1'b1;
      @(posedge clk);
      #1 if (outputs_unknown()) begin
        unknown++;
        if (unknown <= 10) $display("unknown output after reset at %0t", $time);
      end
    end

    $display("failures = %0d", failures);
    $display("compared = %0d", compared);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
