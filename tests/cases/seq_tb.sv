// Quick Icarus check of issra_sequencer (RTL or synthesised netlist).
`timescale 1ns/10ps
module seq_tb;
  reg CLKB = 0, SLEEP = 0, RST_N = 1;
`ifndef SETTLE
  `define SETTLE 1
`endif
  wire ISO, PERIPH_OFF, ARRAY_OFF, READY;
  issra_sequencer `ifndef GATE #(.SETTLE_CYCLES(`SETTLE)) `endif dut(.CLKB(CLKB), .SLEEP(SLEEP), .RST_N(RST_N), .ISO(ISO),
                      .PERIPH_OFF(PERIPH_OFF), .ARRAY_OFF(ARRAY_OFF), .READY(READY));
  always #25 CLKB = ~CLKB;
  integer errors = 0;
  task expect4(input [3:0] v, input [8*16-1:0] name);
    if ({ISO, PERIPH_OFF, ARRAY_OFF, READY} !== v) begin
      errors = errors + 1;
      $display("FAIL %0t %0s: got %b want %b", $time, name, {ISO,PERIPH_OFF,ARRAY_OFF,READY}, v);
    end else $display("ok   %0t %0s %b", $time, name, v);
  endtask
  integer i, t_rel, n;
  initial begin
    #0.5 RST_N = 0;
    #1 expect4(4'b1000, "reset");
    #60 RST_N = 1;
    // wait for READY
    n = 0; while (!READY && n < 20) begin @(posedge CLKB); #1 n = n + 1; end
    expect4(4'b0001, "ready");
    // stays ready, clock gated
    repeat (3) @(posedge CLKB); #1 expect4(4'b0001, "idle");
    SLEEP = 1;
    @(posedge CLKB); #1 expect4(4'b0000, "drain");
    @(posedge CLKB); #1 expect4(4'b1100, "periph_down");
    @(posedge CLKB); #1 expect4(4'b1110, "array_clamp");
    repeat (3) @(posedge CLKB); #1 expect4(4'b1110, "clamp_hold");
    SLEEP = 0; t_rel = $time;
    @(posedge CLKB); #1 expect4(4'b1000, "header_on");
    n = 0; while (!READY && n < 20) begin @(posedge CLKB); #1 n = n + 1; end
    expect4(4'b0001, "ready_again");
    $display("wake cycles after HEADER_ON: %0d, wake %0d ns", n, $time - 1 - t_rel);
    // sleep request held through SETTLE goes back to DRAIN
    SLEEP = 1; @(posedge CLKB); @(posedge CLKB); @(posedge CLKB); #1 expect4(4'b1110, "clamp2");
    SLEEP = 0; @(posedge CLKB); #1 SLEEP = 1; expect4(4'b1000, "header_on2");
    n = 0; while (ISO && n < 20) begin @(posedge CLKB); #1 n = n + 1; end
    expect4(4'b0000, "settle_to_drain");
    if (errors) $display("FAILED %0d", errors); else $display("PASSED");
    $finish;
  end
endmodule
