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
  logic abort;
  logic timeout;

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
  assign recovery = ~(rst | done_hold) & (recovery | timeout | abort);

  // re-arming waits for done_hold to fall, so each timer starts from reset
  assign arm = gate & ~rst & ~stop & ~recovery & ~done_hold;

  assign ready = arm & (ready | (awake & hit_n));

  assign assist = arm & ~ready;
  assign start_watch = arm & ~ready;
  assign start_hold = stop | recovery;
  assign en = arm | stop | recovery | done_hold;

endmodule
