// Frequency counter of div_clk, started and stopped by a request level from the reference domain.
module ashvel_counter #(
  parameter int unsigned WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             rst_n,
  input  logic             request,      // reference domain, held for the window
  output logic             acknowledge,  // back to the reference domain
  output logic [WIDTH-1:0] count         // stable once acknowledge has fallen
);

  logic rst_div_n;
  logic request_sync, request_last;

  ashvel_reset_sync u_reset (
    .clk       (div_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_div_n)
  );

  ashvel_sync u_request (
    .clk  (div_clk),
    .rst_n(rst_div_n),
    .d    (request),
    .q    (request_sync)
  );

  // Every div_clk edge that sees the synchronised request counts, so the count is the number of
  // edges inside the window, shifted by the synchroniser at both ends alike.
  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      request_last <= 1'b0;
      count        <= '0;
    end else begin
      request_last <= request_sync;
      if (request_sync && !request_last)
        count <= WIDTH'(1);
      else if (request_sync && count != '1)
        count <= count + 1'b1;
    end

  assign acknowledge = request_last;

endmodule
