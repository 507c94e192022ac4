`timescale 1ns / 1ps

// The trim logic as cosimulated, with every rising edge of its clock written
// to edges.txt in the run folder, as the logic sees it.
module sith_trim_edges (
  input  logic [4:0] din,
  output logic [9:0] dout
);

  integer edges;

  sith_trim_cosim trim (
    .din (din),
    .dout(dout)
  );

  initial begin
    edges = $fopen("edges.txt", "w");
    $fdisplay(edges, "time");
  end

  always @(posedge din[0]) $fdisplay(edges, "%0.6e", $realtime * 1e-9);

endmodule
