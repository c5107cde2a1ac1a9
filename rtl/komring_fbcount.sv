// Free-running Gray count of fb edges, read into the reference domain.
module komring_fbcount #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count       // binary, reference domain
);

  logic [WIDTH-1:0] binary_fb;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray_fb;
  logic [WIDTH-1:0] gray_fall;
  logic [WIDTH-1:0] gray_ref;

  // FB DOMAIN
  assign binary_next = binary_fb + 1'b1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      binary_fb <= '0;
      gray_fb   <= '0;
    end else begin
      binary_fb <= binary_next;
      gray_fb   <= binary_next ^ (binary_next >> 1);
    end
  end

  // CAPTURE
  // In lock the fb edge sits within tens of ps of the rising edge of ref, so the count is
  // captured on the falling edge, half a period away from its own change. The falling-edge
  // flop also gives the rising-edge flop behind it half a period to resolve.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) gray_fall <= '0;
    else        gray_fall <= gray_fb;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) gray_ref <= '0;
    else        gray_ref <= gray_fall;
  end

  // GRAY TO BINARY
  always_comb begin
    for (int i = 0; i < WIDTH; i++) count[i] = ^(gray_ref >> i);
  end

endmodule
