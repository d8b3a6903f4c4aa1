`timescale 1ns / 1fs

// self-checking bench of the controller RTL inside the real-number channel
module kq_ctrl_tb;

  localparam real DETECT_LIMIT = 3.0;
  localparam real ARMING_QUENCH_LIMIT = 7.0;
  localparam real QUENCH_MARGIN = 0.2;
  localparam real FULL_STOP = 20.0;
  localparam real SHORT_HIT = 0.06;
  localparam real LOCK_LIMIT = 1.0;
  localparam real SETTLE = 80.0;

  logic gate = 1'b0, rst = 1'b1, trigger = 1'b0;
  wire stop, ready;
  int failures = 0;
  int checks = 0;

  kq_channel dut (.gate(gate), .rst(rst), .trigger(trigger), .stop(stop), .ready(ready));

  // Stop pulses of the current case
  real stop_rises[$], stop_falls[$];
  always @(posedge stop) stop_rises.push_back($realtime);
  always @(negedge stop) stop_falls.push_back($realtime);

  task automatic check(input logic pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic fire;
    trigger = 1'b1;
    #0.5 trigger = 1'b0;
  endtask

  task automatic start_case;
    gate = 1'b0;
    trigger = 1'b0;
    rst = 1'b1;
    #2 rst = 1'b0;
    #(SETTLE);
    stop_rises.delete();
    stop_falls.delete();
  endtask

  function automatic logic asleep;
    return !stop && !ready && !dut.arm && !dut.en && dut.anode > dut.vddh_v - QUENCH_MARGIN;
  endfunction

  // ready within a bound, or a failure
  task automatic wait_ready(input real bound, input string what);
    real start;
    start = $realtime;
    while (!ready && $realtime - start < bound) #0.01;
    check(ready, {what, ": ready never rose"});
  endtask

  // the first Stop rise at or after a time, or -1
  function automatic real stop_after(input real start);
    foreach (stop_rises[i]) if (stop_rises[i] >= start) return stop_rises[i];
    return -1.0;
  endfunction

  // every Stop pulse is whole: it lasts past FULL_STOP
  task automatic check_no_runt(input string what);
    foreach (stop_rises[i]) begin
      real width;
      width = i < stop_falls.size() ? stop_falls[i] - stop_rises[i] : $realtime - stop_rises[i];
      check(width >= FULL_STOP, $sformatf("%s: Stop pulse of %.3f ns", what, width));
    end
  endtask

  // an avalanche whose onset falls at a time: Stop within the detect limit, or aborted with
  // the anode back near vddh within the arming quench limit and no Stop
  task automatic judge_arming_avalanche(input real onset, input string what);
    real stop_time, top;
    logic fired;
    fired = 1'b0;
    top = -1.0;
    while ($realtime - onset < ARMING_QUENCH_LIMIT + 1.0) begin
      fired |= dut.avalanche;
      if (top < 0.0 && dut.anode > dut.vddh_v - QUENCH_MARGIN && !dut.avalanche && fired) top = $realtime;
      #0.01;
    end
    #(DETECT_LIMIT);
    stop_time = stop_after(onset);
    if (!fired) return;
    if (stop_time >= 0.0)
      check(stop_time - onset <= DETECT_LIMIT, $sformatf("%s: Stop %.3f ns after the onset", what, stop_time - onset));
    else
      check(top >= 0.0 && top - onset <= ARMING_QUENCH_LIMIT,
            $sformatf("%s: aborted avalanche, anode not within %.1f V of vddh by %.1f ns", what,
                      QUENCH_MARGIN, ARMING_QUENCH_LIMIT));
  endtask

  real window;

  initial begin
    real onset, gate_rise, offset, lead, fall;
    string name;

    // arming window length, from one clean arming
    start_case();
    gate = 1'b1;
    gate_rise = $realtime;
    wait_ready(40.0, "first arming");
    window = $realtime - gate_rise;
    check(window < 6.0, $sformatf("reset to ready took %.3f ns", window));

    // three avalanches in one gate
    start_case();
    gate = 1'b1;
    for (int i = 0; i < 3; i++) begin
      name = $sformatf("avalanche %0d of three", i + 1);
      wait_ready(100.0, name);
      #5;
      onset = $realtime;
      fire();
      #(DETECT_LIMIT);
      check(stop_after(onset) >= 0.0 && stop_after(onset) - onset <= DETECT_LIMIT, {name, ": no Stop within the detect limit"});
      wait (!stop);
      #1;
    end
    #60;
    check(stop_rises.size() == 3, $sformatf("three avalanches gave %0d Stops", stop_rises.size()));
    check_no_runt("three avalanches");
    gate = 1'b0;
    #(SETTLE);
    check(asleep(), "three avalanches: not asleep after the gate fell");

    // an avalanche at each point of the arming window, at the first arming
    for (offset = 0.0; offset <= window + 0.5; offset += 0.25) begin
      name = $sformatf("first arming, onset %.2f ns after the gate", offset);
      start_case();
      gate = 1'b1;
      #(offset);
      onset = $realtime;
      fire();
      judge_arming_avalanche(onset, name);
      wait_ready(150.0, {name, ", re-arming"});
      gate = 1'b0;
      #(SETTLE);
      check(asleep(), {name, ": not asleep after the gate fell"});
    end

    // and at a re-arm after hold-off
    for (offset = 0.0; offset <= window + 0.5; offset += 0.25) begin
      name = $sformatf("re-arm, onset %.2f ns after arm", offset);
      start_case();
      gate = 1'b1;
      wait_ready(40.0, name);
      #2 fire();
      wait (stop);
      wait (!stop);
      wait (dut.arm);
      #(offset);
      onset = $realtime;
      stop_rises.delete();
      stop_falls.delete();
      fire();
      judge_arming_avalanche(onset, name);
      wait_ready(150.0, {name, ", re-arming"});
      gate = 1'b0;
      #(SETTLE);
      check(asleep(), {name, ": not asleep after the gate fell"});
    end

    // an avalanche racing the gate's fall
    for (lead = 3.0; lead >= -0.5; lead -= 0.02) begin
      name = $sformatf("gate falls %.2f ns after the onset", lead);
      start_case();
      gate = 1'b1;
      wait_ready(40.0, name);
      #10;
      fork
        fire();
        begin
          #(lead > 0.0 ? lead : 0.0);
          gate = 1'b0;
        end
      join
      #(SETTLE);
      check(stop_rises.size() <= 1, {name, ": more than one Stop"});
      check_no_runt(name);
      check(asleep(), {name, ": not asleep"});
    end

    // hit_n pulses shorter than the loop delay
    for (int i = 0; i < 3; i++) begin
      real width;
      width = i == 0 ? SHORT_HIT : (i == 1 ? 0.1 : 0.4);
      name = $sformatf("hit_n pulse of %.0f ps", width * 1e3);
      start_case();
      gate = 1'b1;
      wait_ready(40.0, name);
      #5;
      onset = $realtime;
      force dut.hit_n = 1'b0;
      #(width);
      release dut.hit_n;
      #(LOCK_LIMIT);
      check(stop_after(onset) >= 0.0, {name, ": no Stop"});
      check(!(ready && !stop), {name, ": ready held without Stop"});
      #60;
      check_no_runt(name);
      gate = 1'b0;
      #(SETTLE);
      check(asleep(), {name, ": not asleep"});
    end

    // gates shorter than the reset time
    for (real width = 0.5; width < window; width += 0.5) begin
      name = $sformatf("gate of %.1f ns", width);
      start_case();
      gate = 1'b1;
      #(width);
      gate = 1'b0;
      #(SETTLE);
      check(stop_rises.size() == 0, {name, ": Stop"});
      check(asleep(), {name, ": not asleep"});
      gate = 1'b1;
      wait_ready(40.0, {name, ", next gate"});
      #5;
      onset = $realtime;
      fire();
      #(DETECT_LIMIT);
      check(stop_after(onset) >= 0.0, {name, ", next gate: no Stop"});
      gate = 1'b0;
      #(SETTLE);
    end

    // reset in each state
    for (int state = 0; state < 5; state++) begin
      name = state == 0 ? "reset in sleep" : state == 1 ? "reset while arming" : state == 2 ? "reset in ready"
           : state == 3 ? "reset in hold-off" : "reset in recovery";
      start_case();
      if (state > 0) gate = 1'b1;
      case (state)
        1: #1;
        2: wait_ready(40.0, name);
        3: begin
          wait_ready(40.0, name);
          #2 fire();
          wait (stop);
          #5;
        end
        4: begin
          #1 fire();
          fork
            wait (dut.ctrl.recovery);
            #60;
          join_any
          disable fork;
          check(dut.ctrl.recovery, {name, ": no recovery to reset"});
        end
      endcase
      rst = 1'b1;
      #1;
      check(!stop && !ready && !dut.ctrl.arm && !dut.ctrl.recovery, {name, ": outputs not cleared"});
      #1 rst = 1'b0;
      gate = 1'b0;
      #(SETTLE);
      check(asleep(), {name, ": not asleep"});
      stop_rises.delete();
      stop_falls.delete();
      gate = 1'b1;
      wait_ready(40.0, {name, ", next gate"});
      #5;
      onset = $realtime;
      fire();
      #(DETECT_LIMIT);
      check(stop_after(onset) >= 0.0 && stop_after(onset) - onset <= DETECT_LIMIT, {name, ", next gate: no Stop"});
      gate = 1'b0;
      #(SETTLE);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
