`timescale 1ns / 1ps

module kq_ctrl_reset_tb;

  logic rst, gate, hit_n, awake, late, stop, done_hold, done_watch;
  logic arm, assist, en, start_hold, start_watch, stop_set_n, ready;
  int unknown = 0;

  kq_ctrl dut (
      .rst(rst), .gate(gate), .hit_n(hit_n), .awake(awake), .late(late), .stop(stop),
      .done_hold(done_hold), .done_watch(done_watch), .arm(arm), .assist(assist), .en(en),
      .start_hold(start_hold), .start_watch(start_watch), .stop_set_n(stop_set_n),
      .ready(ready)
  );

  task automatic check;
    logic [6:0] outputs;
    outputs = {arm, assist, en, start_hold, start_watch, stop_set_n, ready};
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
  endtask

  // every input known at power-up, the two loops (ready, recovery) not
  initial begin
    {gate, hit_n, awake, late, stop, done_hold, done_watch} = '0;
    rst = 1'b1;
    #5 check();
    rst = 1'b0;
    #5 check();

    // one arming after reset: gate, then the comparator awake and below
    gate = 1'b1;
    #5 check();
    awake = 1'b1;
    hit_n = 1'b1;
    #5 check();
    gate = 1'b0;
    #5 check();

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
