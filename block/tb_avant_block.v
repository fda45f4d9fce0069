// Gate-level testbench of the routed avant_block (netlist 6_final.v, SDF from OpenSTA).
// A reference model follows the pins: q shifts din in at every clk edge, count counts rising
// edges and clears while rst_n is low. Prints one RESULT line that tests/test_block.py reads.
`timescale 1ns/1ps
module tb_avant_block;
  localparam real PERIOD = 5.0;        // the SDC's clock period
  localparam real STIMULUS = 1.25;     // inputs change this long after each clk edge
  localparam real SAMPLE = 1.0;        // outputs are compared this long after each clk edge
  localparam integer EDGES = 96;       // 48 cycles: the counter wraps twice
  localparam integer FLUSH = 8;        // edges before q is fully defined (no reset in the DETs)

  reg clk = 1'b0, rst_n = 1'b0, din = 1'b0;
  wire [7:0] q;
  wire [3:0] count;
  avant_block dut (.clk(clk), .rst_n(rst_n), .din(din), .q(q), .count(count));

`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);
`endif

  reg [7:0] q_model;
  reg [3:0] count_model;
  integer edge_n, errors, shifts_rise, shifts_fall, counts, wraps;
  realtime edge_time = 0, delay = 0, delay_max = 0;  // clk edge to count[0]: shows the SDF applied
  always @(count[0]) if (edge_n > FLUSH) begin
    delay = $realtime - edge_time;
    if (delay > delay_max) delay_max = delay;
  end
  reg [31:0] lfsr = 32'h1234_5678;

  initial begin
    errors = 0; shifts_rise = 0; shifts_fall = 0; counts = 0; wraps = 0;
    q_model = 8'bx; count_model = 4'bx;
    for (edge_n = 1; edge_n <= EDGES; edge_n = edge_n + 1) begin
      #(PERIOD / 2 - STIMULUS);
      clk = ~clk;
      edge_time = $realtime;
      // the reference captures what the pins held at the edge
      q_model = {q_model[6:0], din};
      if (clk) count_model = rst_n ? count_model + 4'd1 : 4'd0;
      #(SAMPLE);
      if (edge_n > FLUSH) begin
        if (q !== q_model) begin
          errors = errors + 1;
          $display("MISMATCH t=%0t edge %0d (%s): q=%b expected %b", $time, edge_n,
                   clk ? "rise" : "fall", q, q_model);
        end else if (q_model[0] !== q_model[1]) begin  // a new bit went in at this edge
          if (clk) shifts_rise = shifts_rise + 1; else shifts_fall = shifts_fall + 1;
        end
      end
      if (clk && rst_n && edge_n > 6) begin
        if (count !== count_model) begin
          errors = errors + 1;
          $display("MISMATCH t=%0t edge %0d: count=%b expected %b", $time, edge_n, count, count_model);
        end else begin
          counts = counts + 1;
          if (count_model == 4'd0) wraps = wraps + 1;
        end
      end
      #(STIMULUS - SAMPLE);
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      din = lfsr[0];
      if (edge_n == 4) rst_n = 1'b1;  // two rising edges of synchronous reset
    end
    $display("RESULT errors=%0d shifts_rise=%0d shifts_fall=%0d counts=%0d wraps=%0d count_delay_ps=%0d",
             errors, shifts_rise, shifts_fall, counts, wraps, $rtoi(delay_max * 1000));
    $finish;
  end
endmodule
