// Half-word gearbox for the data and edge demuxes
//
// The demuxes launch a new 16-bit half word on every clk200 falling edge, so
// two halves arrive in each clk100 period. The older half is taken on clk100's
// falling edge and written with the newer one into the 32-bit word on the
// rising edge, with bit 0 the earliest in time.
module gustrel_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] dout_i,
  input  logic [15:0] eout_i,
  output logic [31:0] data_o,
  output logic [31:0] edge_o
);

  logic [15:0] data_half_q, edge_half_q;
  logic [31:0] data_q, edge_q;

  // Older half on the falling edge
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_half_q <= '0;
      edge_half_q <= '0;
    end else begin
      data_half_q <= dout_i;
      edge_half_q <= eout_i;
    end
  end

  // Whole word on the rising edge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q <= '0;
      edge_q <= '0;
    end else begin
      data_q <= {dout_i, data_half_q};
      edge_q <= {eout_i, edge_half_q};
    end
  end

  assign data_o = data_q;
  assign edge_o = edge_q;

endmodule
