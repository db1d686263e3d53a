// Fine-word decoder

`timescale 1ns / 1ps

module decoder (
  input  logic         ref_clk,
  input  logic         en,
  input  logic [6:0]   fine,
  output logic [126:0] th
);

  localparam int ROWS = 8;
  localparam int COLUMNS = 16;

  logic [1:0]         release_sync;
  logic               running;
  logic [2:0]         row_word;
  logic [3:0]         column_word;
  logic [ROWS-1:0]    row_below;
  logic [ROWS-1:0]    row_equal;
  logic [COLUMNS-1:0] column_below;
  logic [126:0]       lines;

  // Synchronise the release of en
  always_ff @(posedge ref_clk or negedge en) begin
    if (!en) release_sync <= '0;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // Split the fine word
  assign row_word    = fine[6:4];
  assign column_word = fine[3:0];

  // Decode rows and columns
  always_comb begin
    for (int r = 0; r < ROWS; r++) begin
      row_below[r] = 3'(r) < row_word;
      row_equal[r] = 3'(r) == row_word;
    end
    for (int c = 0; c < COLUMNS; c++) begin
      column_below[c] = 4'(c) < column_word;
    end
  end

  // Combine per cell
  // The last position of row 7 is the dummy cell of the array and has no line.
  always_comb begin
    for (int r = 0; r < ROWS; r++) begin
      for (int c = 0; c < COLUMNS; c++) begin
        if (COLUMNS*r + c < 127)
          lines[COLUMNS*r + c] = row_below[r] | (row_equal[r] & column_below[c]);
      end
    end
  end

  // Register the lines
  always_ff @(posedge ref_clk or negedge en) begin
    if (!en)          th <= '0;
    else if (running) th <= lines;
  end

endmodule
