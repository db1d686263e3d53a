// Decoder testbench

`timescale 1ns / 1ps

module decoder_tb;

  localparam real PERIOD = 4.0;
  localparam int  LINES = 127;

  logic               ref_clk;
  logic               en;
  logic [6:0]         fine;
  logic [LINES-1:0]   th;

  logic [1:0]         model_sync;
  logic [LINES-1:0]   model_th;

  int                 failures = 0;
  int                 checks = 0;
  int                 releases = 0;
  int                 drops = 0;
  real                worst_release_ns = 0.0;

  decoder dut (
    .ref_clk (ref_clk),
    .en      (en),
    .fine    (fine),
    .th      (th)
  );

  initial begin
    ref_clk = 1'b0;
    forever #(PERIOD / 2) ref_clk = ~ref_clk;
  end

  function automatic logic [LINES-1:0] thermometer(input logic [6:0] code);
    logic [LINES-1:0] lines;
    for (int k = 0; k < LINES; k++) lines[k] = k < int'(code);
    return lines;
  endfunction

  // Reference model
  always @(posedge ref_clk or negedge en) begin
    if (!en) begin
      model_sync <= '0;
      model_th   <= '0;
    end else begin
      model_sync <= {model_sync[0], 1'b1};
      if (model_sync[1]) model_th <= thermometer(fine);
    end
  end

  // Count a failure and describe the first few
  task automatic fail(input string message);
    failures++;
    if (failures <= 10) $display("at %0.3f ns: %s", $realtime, message);
    if (failures == 10) $display("further failures not shown");
  endtask

  // Compare on every falling edge, half a period after the update
  always @(negedge ref_clk) begin
    checks++;
    if (th !== model_th)
      fail($sformatf("fine %0d gives th %h, model %h", fine, th, model_th));
  end

  // Drive the next code after the comparison of this falling edge
  task automatic step(input logic [6:0] code);
    @(negedge ref_clk);
    #0.1;
    fine = code;
  endtask

  task automatic drop_enable(input real phase_ns);
    #(phase_ns);
    en = 1'b0;
    #0.05;
    checks++;
    if (th !== '0) fail($sformatf("lines still on after en fell: %h", th));
  endtask

  // Raise en at a given phase and time the first line
  task automatic release_enable(input real phase_ns);
    realtime rise;
    realtime delay;
    @(posedge ref_clk);
    #(phase_ns);
    en = 1'b1;
    rise = $realtime;
    wait (th !== '0);
    delay = $realtime - rise;
    releases++;
    if (delay > worst_release_ns) worst_release_ns = delay;
    checks++;
    if (delay > 3 * PERIOD || delay <= 2 * PERIOD - 0.001)
      fail($sformatf("first line %0.3f ns after en rose", delay));
  endtask

  initial begin
    // Hold in reset for a few cycles
    en = 1'b0;
    fine = 7'd64;
    repeat (3) @(posedge ref_clk);
    #0.5;
    checks++;
    if (th !== '0) fail($sformatf("lines on while en is low: %h", th));

    // Time the release at several phases of the clock
    $display("release timing");
    for (int phase = 1; phase < 40; phase += 3) begin
      fine = 7'd127;
      release_enable(phase * 0.1);
      @(negedge ref_clk);
      drop_enable(0.3);
    end

    // Visit every code
    $display("every code");
    fine = '0;
    en = 1'b1;
    repeat (3) @(posedge ref_clk);
    for (int code = 0; code < 128; code++) begin
      step(7'(code));
      @(posedge ref_clk);
      @(negedge ref_clk);
      checks++;
      if (th !== thermometer(7'(code))) fail($sformatf("code %0d gives %h", code, th));
    end

    // Visit every pair of successive codes, with en dropped every 97 pairs
    // at phases that walk through the period
    $display("every pair of codes");
    for (int from = 0; from < 128; from++) begin
      for (int to = 0; to < 128; to++) begin
        int pair;
        pair = 128 * from + to;
        step(7'(from));
        step(7'(to));
        if (pair % 97 == 0) begin
          drop_enable(real'(pair % 29 + 1) * 0.1);
          step(7'(to));
          #(real'(pair % 37 + 1) * 0.1);
          en = 1'b1;
          drops++;
        end
      end
    end
    repeat (4) @(negedge ref_clk);

    $display("decoder_tb checks %0d releases %0d drops %0d worst_release_ns %0.3f failures %0d",
             checks, releases, drops, worst_release_ns, failures);
    $finish;
  end

endmodule
