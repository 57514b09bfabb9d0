// Testbench of shiftreg16 that shifts a fixed 40-bit pattern through the chain on both edges of clk.
`timescale 1ns/1ps

module shiftreg16_bench;
  localparam integer EDGES = 40;
  localparam integer BITS = 16;
  localparam [EDGES-1:0] PATTERN = 40'hD3A50F6C91;   // bit 0 enters first
  localparam real HALF = 10.0;                       // ns between clk edges

  reg clk = 1'b0;
  reg sin = 1'b0;
  wire [BITS-1:0] q;
  integer edge_count = 0;
  integer compared = 0;
  integer mismatches = 0;
  integer unknown = 0;
  integer bit_index;
  integer entered;

  shiftreg16 dut (.clk(clk), .sin(sin), .q(q));

  // STIMULUS
  // sin moves half-way between clk edges (5 ns after each edge), far outside setup and hold.
  initial begin
    #(HALF / 2) sin = PATTERN[0];
    repeat (EDGES) begin
      #(HALF / 2) clk = ~clk;
      edge_count = edge_count + 1;
      if (edge_count < EDGES)
        #(HALF / 2) sin = PATTERN[edge_count];
    end
    #(HALF / 2);
    $display("shiftreg16 edges=%0d compared=%0d mismatches=%0d unknown=%0d",
             edge_count, compared, mismatches, unknown);
    $finish;
  end

  // CHECK
  // q is read 4 ns after each edge, once clock tree and clock-to-Q have settled and before sin moves.
  // After edge n, q[i] holds the bit that was on sin at edge n - i, so a bit is checked only once the
  // pattern has reached it.
  always @(clk) begin
    #(HALF / 2 - 1.0);
    for (bit_index = 0; bit_index < BITS; bit_index = bit_index + 1) begin
      entered = edge_count - 1 - bit_index;
      if (entered >= 0) begin
        compared = compared + 1;
        if (q[bit_index] !== 1'b0 && q[bit_index] !== 1'b1) begin
          unknown = unknown + 1;
          $display("edge %0d: q[%0d] is %b", edge_count, bit_index, q[bit_index]);
        end else if (q[bit_index] !== PATTERN[entered]) begin
          mismatches = mismatches + 1;
          $display("edge %0d: q[%0d] is %b, expected %b", edge_count, bit_index, q[bit_index], PATTERN[entered]);
        end
      end
    end
  end
endmodule
