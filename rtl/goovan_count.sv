// Divider-edge counter in Gray code on div_clk, synchronised into the ref_clk domain.
module goovan_count (
  input  logic       div_clk,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [7:0] edges         // divider edges so far, binary, ref_clk domain
);

  // DIV_CLK RESET RELEASE
  logic [1:0] div_reset;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset <= 2'b00;
    else        div_reset <= {div_reset[0], 1'b1};

  // GRAY COUNTER
  logic [7:0] binary;
  logic [7:0] binary_next;
  logic [7:0] gray;

  assign binary_next = binary + 8'd1;

  always_ff @(posedge div_clk or negedge div_reset[1])
    if (!div_reset[1]) begin
      binary <= 8'd0;
      gray   <= 8'd0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SYNCHRONISER
  // gray changes one bit per divider edge, so either flop may catch it
  // mid-change and still read a neighbouring count.
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < 8; i++)
      edges[i] = ^(gray_sync >> i);

endmodule
