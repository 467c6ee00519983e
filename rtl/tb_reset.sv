// Reset test: every output must be known from reset onwards
`timescale 1ns/1ps
module tb_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] dout = '0;
  logic [15:0] eout = '0;
  logic [5:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [31:0] word, reg_rdata;
  logic [5:0]  pi_code;
  logic [2:0]  eq_code;
  logic [7:1]  eq;
  logic [55:0] trim;
  logic        cal, lock;
  int          failures = 0;
  int          checks = 0;

  gustrel_logic dut (
    .clk_i       ( clk       ),
    .rst_ni      ( rst_n     ),
    .dout_i      ( dout      ),
    .eout_i      ( eout      ),
    .word_o      ( word      ),
    .pi_code_o   ( pi_code   ),
    .eq_code_o   ( eq_code   ),
    .eq_o        ( eq        ),
    .trim_o      ( trim      ),
    .cal_o       ( cal       ),
    .reg_addr_i  ( reg_addr  ),
    .reg_wdata_i ( reg_wdata ),
    .reg_write_i ( reg_write ),
    .reg_rdata_o ( reg_rdata ),
    .lock_o      ( lock      )
  );

  always #5 clk = !clk;

  // Half words change on clk200 falling edges, away from clk100 edges
  initial begin
    #2.5;
    forever begin
      dout = 16'($urandom);
      eout = 16'($urandom);
      #5;
    end
  end

  task automatic check_outputs(input string when);
    checks++;
    // Test each output alone, because Icarus gave a wrong $isunknown on their concatenation
    if ($isunknown(word) || $isunknown(reg_rdata) || $isunknown(pi_code) || $isunknown(eq_code) ||
        $isunknown(eq) || $isunknown(trim) || $isunknown(cal) || $isunknown(lock)) begin
      failures++;
      $display("unknown output %s at %0t: word=%h rdata=%h pi=%b eq_code=%b eq=%b trim=%h cal=%b lock=%b",
               when, $time, word, reg_rdata, pi_code, eq_code, eq, trim, cal, lock);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 check_outputs("in reset");
    repeat (20) @(negedge clk) check_outputs("in reset");
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(negedge clk);
      reg_addr = 6'(cycle);
      check_outputs("after reset");
    end
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    if (failures != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
