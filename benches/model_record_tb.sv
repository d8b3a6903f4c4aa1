`timescale 1ns / 1fs

// long record on the real-number model: 10 us gates in 1 ms frames, avalanche arrivals
// drawn as a seeded Poisson process
module model_record_tb;

  localparam real GATE = 10000.0;
  localparam real FRAME = 1000000.0;
  localparam real DETECT_LIMIT = 3.0;
  localparam real STUCK = 30.0;

  logic gate = 1'b0, rst = 1'b1, trigger = 1'b0;
  wire stop, ready;

  // a 5 ps step is enough for counts; the model bench keeps the default 1 ps
  kq_channel #(.STEP_NS(0.005)) dut (.gate(gate), .rst(rst), .trigger(trigger), .stop(stop), .ready(ready));

  real rate_per_ns;
  int gates, seed;
  int arrivals = 0, avalanches = 0, stops = 0, aborted = 0, stuck = 0, missed = 0, cut = 0;
  real dead_sum = 0.0;
  int dead_count = 0;

  // avalanche bookkeeping
  real avalanche_start, last_stop = -1.0;
  logic armed_at_onset;

  always @(posedge dut.avalanche) begin
    avalanches++;
    avalanche_start = $realtime;
    armed_at_onset = ready;
  end

  always @(negedge dut.avalanche) begin
    if ($realtime - avalanche_start > STUCK) stuck++;
  end

  always @(posedge stop) begin
    stops++;
    last_stop = avalanche_start;
  end

  // dead time: onset of a detected avalanche to the next ready within the same gate
  always @(posedge ready) begin
    if (last_stop >= 0.0 && gate) begin
      dead_sum += $realtime - last_stop;
      dead_count++;
    end
    last_stop = -1.0;
  end

  always @(negedge gate) last_stop = -1.0;

  // an avalanche that starts on an armed channel must give Stop within the detect limit,
  // unless the gate falls first
  always @(posedge dut.avalanche) begin
    logic armed;
    int stops_before;
    armed = ready;
    stops_before = stops;
    #(DETECT_LIMIT);
    if (stops == stops_before) begin
      if (!armed) aborted++;
      else if (!gate) cut++;
      else missed++;
    end
  end

  function automatic real exponential_draw;
    real uniform;
    uniform = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return -$ln(uniform) / rate_per_ns;
  endfunction

  initial begin
    real rate_mhz, gate_start, next_arrival, offered, counted, expected, dead;
    if (!$value$plusargs("rate_mhz=%f", rate_mhz)) $fatal(1, "model_record_tb: no +rate_mhz=R");
    if (!$value$plusargs("gates=%d", gates)) $fatal(1, "model_record_tb: no +gates=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_record_tb: no +seed=S");
    rate_per_ns = rate_mhz * 1e-3;

    #2 rst = 1'b0;
    #100;
    for (int frame = 0; frame < gates; frame++) begin
      gate = 1'b1;
      gate_start = $realtime;
      next_arrival = gate_start + exponential_draw();
      while (next_arrival < gate_start + GATE) begin
        #(next_arrival - $realtime);
        arrivals++;
        trigger = 1'b1;
        #0.5 trigger = 1'b0;
        next_arrival += exponential_draw();
        if (next_arrival < $realtime) next_arrival = $realtime;
      end
      #(gate_start + GATE - $realtime);
      gate = 1'b0;
      #(FRAME - GATE);
    end

    // non-paralysable dead time: counted rate n / (1 + n tau)
    dead = dead_count > 0 ? dead_sum / dead_count : 0.0;
    offered = arrivals / (gates * GATE);
    counted = stops / (gates * GATE) * 1e3;
    expected = offered / (1.0 + offered * dead) * 1e3;
    $display("rate_mhz = %g", rate_mhz);
    $display("gates = %0d", gates);
    $display("arrivals = %0d", arrivals);
    $display("offered_mhz = %.4f", offered * 1e3);
    $display("avalanches = %0d", avalanches);
    $display("stops = %0d", stops);
    $display("aborted = %0d", aborted);
    $display("cut_by_gate = %0d", cut);
    $display("lost = %0d", arrivals - stops);
    $display("dead_time_ns = %.3f", dead);
    $display("counted_mhz = %.4f", counted);
    $display("dead_time_formula_mhz = %.4f", expected);
    $display("stuck = %0d", stuck);
    $display("missed = %0d", missed);
    $finish(0);
  end

endmodule
