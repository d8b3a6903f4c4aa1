`timescale 1ns / 1fs

// the channel bench (benches/channel.sp) replayed on the real-number model
module model_channel_tb;

  localparam real ANODE_LOW = 0.1;
  localparam real QUENCH_MARGIN = 0.2;
  localparam real SETTLE_AFTER_STOP = 20.0;
  localparam real GATE_RISE = 10.05;
  localparam real GATE_FALL = 95.05;
  localparam real SECOND_ONSET = 84.5;
  localparam real RUN = 250.0;

  logic gate = 1'b0, rst = 1'b1, trigger = 1'b0;
  wire stop, ready;

  kq_channel dut (.gate(gate), .rst(rst), .trigger(trigger), .stop(stop), .ready(ready));

  // stimulus
  initial begin
    #2.05 rst = 1'b0;
    #(GATE_RISE - 2.05) gate = 1'b1;
    #(GATE_FALL - GATE_RISE) gate = 1'b0;
  end

  // first avalanche exactly as ready first rises, second one at a fixed time
  real onsets[$];
  initial begin
    fork
      begin
        @(posedge ready);
        if ($realtime < 40.0) fire();
      end
      begin
        #(SECOND_ONSET);
        fire();
      end
    join
  end

  task automatic fire;
    onsets.push_back($realtime);
    trigger = 1'b1;
    #0.5 trigger = 1'b0;
  endtask

  // events
  real stop_rises[$], stop_falls[$], ready_rises[$], anode_lows[$], anode_tops[$];
  logic anode_low = 1'b0, anode_top = 1'b1;

  always @(posedge stop) stop_rises.push_back($realtime);
  always @(negedge stop) stop_falls.push_back($realtime);
  always @(posedge ready) ready_rises.push_back($realtime);

  always #0.001 begin
    if (!anode_low && dut.anode < ANODE_LOW) anode_lows.push_back($realtime);
    if (!anode_top && dut.anode > dut.vddh_v - QUENCH_MARGIN) anode_tops.push_back($realtime);
    anode_low = dut.anode < ANODE_LOW;
    anode_top = dut.anode > dut.vddh_v - QUENCH_MARGIN;
  end

  real anode_settled;
  initial begin
    #(RUN - 0.01) anode_settled = dut.anode;
  end

  typedef enum {STOP_RISE, ANODE_LOW_FALL, ANODE_TOP_RISE, READY_RISE} event_kind;

  function automatic real first_after(input event_kind kind, input real start, input real stop_at);
    real found;
    found = -1.0;
    case (kind)
      STOP_RISE: foreach (stop_rises[i]) if (found < 0.0 && stop_rises[i] >= start && stop_rises[i] < stop_at) found = stop_rises[i];
      ANODE_LOW_FALL: foreach (anode_lows[i]) if (found < 0.0 && anode_lows[i] >= start && anode_lows[i] < stop_at) found = anode_lows[i];
      ANODE_TOP_RISE: foreach (anode_tops[i]) if (found < 0.0 && anode_tops[i] >= start && anode_tops[i] < stop_at) found = anode_tops[i];
      READY_RISE: foreach (ready_rises[i]) if (found < 0.0 && ready_rises[i] >= start && ready_rises[i] < stop_at) found = ready_rises[i];
    endcase
    return found;
  endfunction

  task automatic show(input string name, input real value);
    if (value < 0.0) $display("%s = failed", name);
    else $display("%s = %.6g", name, value);
  endtask

  // figures, as benches/figures.py takes them from the transistor run
  initial begin
    real start, edge_time, low, armed, end_time, last_fall;
    int ok;
    #(RUN);

    for (int i = 0; i < 2; i++) begin
      string index;
      index.itoa(i + 1);
      if (i >= onsets.size()) begin
        show({"detect_delay_", index, "_ns"}, -1.0);
        continue;
      end
      start = onsets[i];
      end_time = i + 1 < onsets.size() ? onsets[i + 1] : RUN;
      edge_time = first_after(STOP_RISE, start, end_time);
      show({"detect_delay_", index, "_ns"}, edge_time < 0.0 ? -1.0 : edge_time - start);
    end

    start = onsets.size() > 0 ? onsets[0] : -1.0;
    edge_time = start < 0.0 ? -1.0 : first_after(ANODE_TOP_RISE, start, RUN);
    show("quench_time_ns", edge_time < 0.0 ? -1.0 : edge_time - start);

    end_time = onsets.size() > 0 ? onsets[0] + 0.001 : RUN;
    low = first_after(ANODE_LOW_FALL, GATE_RISE, end_time);
    armed = first_after(READY_RISE, GATE_RISE, end_time);
    show("reset_time_ns", (low < 0.0 || armed < 0.0) ? -1.0 : (low > armed ? low : armed) - GATE_RISE);

    show("holdoff_ns", (stop_rises.size() > 0 && stop_falls.size() > 0 && stop_falls[0] > stop_rises[0])
         ? stop_falls[0] - stop_rises[0] : -1.0);

    ok = onsets.size() == 2 && stop_rises.size() == 2 && stop_falls.size() == 2;
    if (ok) begin
      ok = first_after(STOP_RISE, onsets[0], onsets[1]) >= 0.0
           && first_after(STOP_RISE, onsets[1], RUN) >= 0.0
           && first_after(ANODE_LOW_FALL, onsets[0], onsets[1]) >= 0.0;
      last_fall = stop_falls[1];
      ok = ok && last_fall + SETTLE_AFTER_STOP < RUN && !stop
           && anode_settled >= dut.vddh_v - QUENCH_MARGIN;
    end
    $display("function = %0d", ok);
    $finish(0);
  end

endmodule
