`timescale 1ns / 1ps

module kq_ctrl (
    input  logic rst,
    input  logic gate,
    input  logic hit_n,
    input  logic awake,
    input  logic late,
    input  logic stop,
    input  logic done_hold,
    input  logic done_watch,
    output logic arm,
    output logic assist,
    output logic en,
    output logic start_hold,
    output logic start_watch,
    output logic stop_set_n,
    output logic ready
);

  logic recovery;
  logic recovery_clear;
  logic abort;
  logic timeout;
  logic arm_free;
  logic arm_block;
  logic watch_free;
  logic watch_block;
  logic en_block;
  logic en_hold;

  // The Stop latch and its metastability filter sit in kq_stop, outside
  // synthesis, so that a set pulse cut short by the gate's fall can't put a
  // runt on the port. Hold-off is set on the level ready & ~hit_n, so a hit_n
  // pulse shorter than the loop delay still ends in Stop.
  assign stop_set_n = ~(ready & ~hit_n);

  // "above" beyond the comparator's release latency (late, from a replica
  // timer in kq_comp) is an avalanche that started while the anode fell: it is
  // aborted without Stop
  assign abort = start_watch & late & ~hit_n;
  assign timeout = done_watch & start_watch;
  assign recovery_clear = rst | done_hold;

  // recovery = ~recovery_clear & (recovery | timeout | abort)
  kq_ctrl_aoi recovery_latch (.a({~recovery, ~(timeout | abort)}), .b(recovery_clear), .y(recovery));

  assign ready = arm & (ready | (awake & hit_n));
  assign start_hold = stop | recovery;

  // shifter inputs
  // Each is a NAND of gate and its free term, then a NOR with done_hold, so
  // gate reaches it through two cells and done_hold through one. The gates are
  // modules of their own, which the flow keeps apart in synthesis: merged, they
  // let synthesis derive assist and en from arm, a cell further on.
  // re-arming waits for done_hold to fall, so each timer starts from reset
  kq_ctrl_nor #(3) arm_clear (.in({rst, stop, recovery}), .out(arm_free));
  kq_ctrl_nand #(2) arm_gate (.in({gate, arm_free}), .out(arm_block));
  kq_ctrl_nor #(2) arm_drive (.in({done_hold, arm_block}), .out(arm));

  kq_ctrl_nor #(4) watch_clear (.in({rst, stop, recovery, ready}), .out(watch_free));
  kq_ctrl_nand #(2) watch_gate (.in({gate, watch_free}), .out(watch_block));
  kq_ctrl_nor #(2) assist_drive (.in({done_hold, watch_block}), .out(assist));
  kq_ctrl_nor #(2) watch_drive (.in({done_hold, watch_block}), .out(start_watch));

  // en = arm | stop | recovery | done_hold, in which arm reduces to gate & ~rst
  kq_ctrl_nand #(2) en_gate (.in({gate, ~rst}), .out(en_block));
  kq_ctrl_nor #(3) en_clear (.in({stop, recovery, done_hold}), .out(en_hold));
  kq_ctrl_nand #(2) en_drive (.in({en_block, en_hold}), .out(en));

endmodule

module kq_ctrl_nand #(
    parameter int WIDTH = 2
) (
    input  logic [WIDTH-1:0] in,
    output logic             out
);
  assign out = ~&in;
endmodule

module kq_ctrl_nor #(
    parameter int WIDTH = 2
) (
    input  logic [WIDTH-1:0] in,
    output logic             out
);
  assign out = ~|in;
endmodule

// y = ~(a[1] & a[0] | b)
module kq_ctrl_aoi (
    input  logic [1:0] a,
    input  logic       b,
    output logic       y
);
  assign y = ~(&a | b);
endmodule
