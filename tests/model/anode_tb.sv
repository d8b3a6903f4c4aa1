`timescale 1ns / 1fs

// onset of one avalanche on the armed anode to its crossing of a level
module anode_tb;

  logic gate = 1'b0, rst = 1'b1, trigger = 1'b0;
  wire stop, ready;
  real level, onset, start_v;

  kq_channel dut (.gate(gate), .rst(rst), .trigger(trigger), .stop(stop), .ready(ready));

  initial begin
    if (!$value$plusargs("level=%f", level)) $fatal(1, "anode_tb: no +level=V given");
    #2 rst = 1'b0;
    #8 gate = 1'b1;
    fork
      @(posedge ready);
      #40 $fatal(1, "anode_tb: the channel never armed");
    join_any
    disable fork;
    #20;
    onset = $realtime;
    start_v = dut.anode;
    trigger = 1'b1;
    fork
      wait (dut.anode >= level);
      #5 $fatal(1, "anode_tb: the anode never reached %g V", level);
    join_any
    disable fork;
    $display("anode_start_v = %.6f", start_v);
    $display("crossing_ns = %.6f", $realtime - onset);
    #(onset + 1.0 - $realtime);
    $display("anode_after_1ns_v = %.6f", dut.anode);
    $finish(0);
  end

endmodule
