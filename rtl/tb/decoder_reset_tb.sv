// Decoder reset testbench

`timescale 1ns / 1ps

module decoder_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  LINES = 127;

  reg               ref_clk;
  reg               en;
  reg [6:0]         fine;
  wire [LINES-1:0]  th;

  integer           unknown_outputs = 0;
  integer           failures = 0;
  integer           samples = 0;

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

  // Count unknown bits and, while en is low, lines that are on
  task automatic sample(input logic cleared);
    samples = samples + 1;
    for (int k = 0; k < LINES; k++) begin
      if (th[k] !== 1'b0 && th[k] !== 1'b1) unknown_outputs = unknown_outputs + 1;
      else if (cleared && th[k] !== 1'b0) failures = failures + 1;
    end
  endtask

  initial begin
    // Start with every input unknown, then pull en low while fine stays unknown
    en = 1'bx;
    fine = 7'bx;
    #(1.3 * PERIOD);
    en = 1'b0;
    #0.2;
    repeat (4) begin
      sample(1'b1);
      @(negedge ref_clk);
    end

    // Settle fine while en is still low
    fine = 7'd77;
    repeat (2) begin
      @(negedge ref_clk);
      sample(1'b1);
    end

    // Release en away from an edge and sample every half period
    #(0.3 * PERIOD);
    en = 1'b1;
    repeat (12) begin
      #(PERIOD / 2);
      sample(1'b0);
    end
    if (th !== {{(LINES - 77){1'b0}}, {77{1'b1}}}) begin
      failures = failures + 1;
      $display("lines after release: %h", th);
    end

    // Drop en again and check that the lines clear at once
    #(0.2 * PERIOD);
    en = 1'b0;
    #0.1;
    sample(1'b1);
    fine = 7'bx;
    repeat (3) begin
      @(posedge ref_clk);
      #0.1;
      sample(1'b1);
    end

    $display("decoder_reset_tb samples %0d unknown_outputs %0d failures %0d",
             samples, unknown_outputs, failures);
    $finish;
  end

endmodule
