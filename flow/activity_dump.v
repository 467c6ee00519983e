// VCD of the routed logic for its power, a second top level beside gustrel_logic
`timescale 1ns/1ps
module activity_dump;
  // OpenSTA annotates pins, so each cell's ports are dumped with the cell's scope
  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(2, gustrel_logic);
  end
endmodule
