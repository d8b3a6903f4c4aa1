`timescale 1ns / 1ps

module kq_ctrl (
    input  logic rst,
    input  logic gate,
    input  logic hit_n,
    input  logic awake,
    input  logic done_hold,
    input  logic done_watch,
    output logic arm,
    output logic assist,
    output logic en,
    output logic start_hold,
    output logic start_watch,
    output logic stop,
    output logic ready
);

  logic recovery;
  logic fire;
  logic timeout;

  // The three state bits are set-reset loops, reset dominant. Hold-off is
  // entered on the level ready & ~hit_n, so a hit_n pulse shorter than the
  // loop delay still ends in stop rather than in ready with the anode high.
  assign fire = ready & ~hit_n;
  assign stop = ~(rst | done_hold) & (stop | fire);

  assign timeout = done_watch & start_watch;
  assign recovery = ~(rst | done_hold) & (recovery | timeout);

  // re-arming waits for done_hold to fall, so each timer starts from reset
  assign arm = gate & ~rst & ~stop & ~recovery & ~done_hold;

  assign ready = arm & (ready | (awake & hit_n));

  assign assist = arm & ~ready;
  assign start_watch = arm & ~ready;
  assign start_hold = stop | recovery;
  assign en = arm | stop | recovery | done_hold;

endmodule
