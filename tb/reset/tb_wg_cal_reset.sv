// Reset test of the calibration logic

module tb_wg_cal_reset;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime HALF_PERIOD = 10ns;
  localparam int OUTPUT_BITS = 9;

  logic       clk;
  logic       reset;
  logic       start;
  logic       dec;
  logic [4:0] code;
  logic       done;
  logic       cal_sel;
  logic       pol;
  logic       cmp_en;

  bit clock_running = 0;
  int samples = 0;
  int unknown_bits = 0;

  wg_cal dut (.*);

  always #(HALF_PERIOD)
    if (clock_running) clk = ~clk;

  // Count the unknown output bits
  task automatic sample(input string phase);
    logic [OUTPUT_BITS-1:0] outputs;
    int unknown;
    outputs = {code, done, cal_sel, pol, cmp_en};
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) unknown++;
    samples++;
    unknown_bits += unknown;
    if (unknown != 0)
      $display("  unknown at %0t, %s: code %b done %b cal_sel %b pol %b cmp_en %b",
               $realtime, phase, code, done, cal_sel, pol, cmp_en);
  endtask

  // Sample after each rising edge and at each falling edge
  task automatic sample_cycles(input string phase, input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1ns sample(phase);
      @(negedge clk);
      sample(phase);
    end
  endtask

  task automatic report(input string phase);
    $display("%s: %0d samples, %0d unknown bits so far", phase, samples, unknown_bits);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    clk = 1'bx;
    reset = 1'bx;
    start = 1'bx;
    dec = 1'bx;

    // Assert reset with no clock and every other input unknown
    #5ns reset = 1'b1;
    #5ns sample("reset, no clock");
    report("reset without a clock");

    // Run the clock with reset held
    clk = 1'b0;
    clock_running = 1;
    sample_cycles("reset held, inputs unknown", 6);
    report("reset held, start and dec unknown");

    // Release with start and dec still unknown
    reset = 1'b0;
    sample_cycles("released, inputs unknown", 8);
    report("released, start and dec unknown");

    // Make the inputs known
    start = 1'b0;
    dec = 1'b0;
    sample_cycles("released, inputs known", 4);
    report("released, start and dec known");

    // Reset again with the inputs known
    reset = 1'b1;
    #1ns sample("reset asserted, inputs known");
    sample_cycles("reset held, inputs known", 4);
    reset = 1'b0;
    sample_cycles("released, inputs known", 6);
    report("second reset, start and dec known");

    // Calibrate with known decisions
    start = 1'b1;
    for (int edge_count = 0; edge_count < 80 && !done; edge_count++) begin
      dec = edge_count[1] ^ edge_count[3];
      sample_cycles("calibrating, inputs known", 1);
    end
    if (done !== 1'b1) $fatal(1, "done did not rise within 80 edges of start");
    report("calibration to done");

    // Corrupt the state with an unknown decision midway through a search
    reset = 1'b1;
    sample_cycles("reset held, inputs known", 2);
    reset = 1'b0;
    repeat (34) @(negedge clk);
    dec = 1'bx;
    repeat (3) @(negedge clk);
    start = 1'bx;
    $display("code %b with an unknown decision in the search", code);

    // Reset from the corrupted state with the inputs unknown
    reset = 1'b1;
    #1ns sample("reset asserted from an unknown state");
    sample_cycles("reset held, inputs unknown", 4);
    reset = 1'b0;
    sample_cycles("released, inputs unknown", 6);
    start = 1'b0;
    dec = 1'b0;
    sample_cycles("released, inputs known", 4);
    report("reset from an unknown state");

    $display("samples = %0d", samples);
    $display("unknown_bits = %0d", unknown_bits);
    $display("reset test finished");
    $finish(0);
  end

  // Stop a run that hangs
  initial begin
    #100us;
    $fatal(1, "time limit reached");
  end

endmodule
