`timescale 1ns / 1fs

// Timed real-number model of the Kotan-Quench channel with its SPAD. The controller is
// the RTL itself (rtl/kq_ctrl.sv); everything analog is a set of equations and delays whose
// values come from a parameter file (+kq_params=FILE) written from block simulations.
module kq_channel #(
    parameter real STEP_NS = 0.001
) (
    input  logic gate,
    input  logic rst,
    input  logic trigger,
    output logic stop,
    output logic ready
);

  // parameters
  real vex_v = 0.0, r_neutral_ohm = 0.0, c_spad_pf = 0.0, c_bump_pf = 0.0, c_node_pf = 0.0, i_latch_ua = 0.0, vth_v = 0.0;
  real vddh_v = 0.0, vdd_v = 0.0, r_sense_ohm = 0.0;
  real comp_fixed_ns = 0.0, comp_charge_vns = 0.0, comp_fall_ns = 0.0, comp_release_ns = 0.0, late_ns = 0.0;
  real ls_up_rise_ns = 0.0, ls_up_fall_ns = 0.0, hit_rise_ns = 0.0, hit_fall_ns = 0.0;
  real awake_ns = 0.0, holdoff_ns = 0.0, timer_reset_ns = 0.0;
  real assist_ns = 0.0, pulldown_ns = 0.0, pullup_ns = 0.0, switch_peak_v = 0.0, c_switch_bench_pf = 0.0;
  real ctrl_stop_ns = 0.0, ctrl_arm_ns = 0.0, ctrl_disarm_ns = 0.0, ctrl_ready_ns = 0.0;
  int  loaded = 0;

  localparam real SETTLED_V = 1e-6;

  // a set pulse shorter than this leaves kq_stop unset; on transistors the boundary
  // is a few femtoseconds wide and was not measured, so no runt is modelled
  localparam real STOP_SET_MIN_NS = 0.02;

  task automatic set_parameter(input string name, input real value);
    if (name == "vex_v") vex_v = value;
    else if (name == "r_neutral_ohm") r_neutral_ohm = value;
    else if (name == "c_spad_pf") c_spad_pf = value;
    else if (name == "c_bump_pf") c_bump_pf = value;
    else if (name == "c_node_pf") c_node_pf = value;
    else if (name == "i_latch_ua") i_latch_ua = value;
    else if (name == "vth_v") vth_v = value;
    else if (name == "vddh_v") vddh_v = value;
    else if (name == "vdd_v") vdd_v = value;
    else if (name == "r_sense_ohm") r_sense_ohm = value;
    else if (name == "comp_fixed_ns") comp_fixed_ns = value;
    else if (name == "comp_charge_vns") comp_charge_vns = value;
    else if (name == "comp_fall_ns") comp_fall_ns = value;
    else if (name == "comp_release_ns") comp_release_ns = value;
    else if (name == "late_ns") late_ns = value;
    else if (name == "ls_up_rise_ns") ls_up_rise_ns = value;
    else if (name == "ls_up_fall_ns") ls_up_fall_ns = value;
    else if (name == "hit_rise_ns") hit_rise_ns = value;
    else if (name == "hit_fall_ns") hit_fall_ns = value;
    else if (name == "awake_ns") awake_ns = value;
    else if (name == "holdoff_ns") holdoff_ns = value;
    else if (name == "timer_reset_ns") timer_reset_ns = value;
    else if (name == "assist_ns") assist_ns = value;
    else if (name == "pulldown_ns") pulldown_ns = value;
    else if (name == "pullup_ns") pullup_ns = value;
    else if (name == "switch_peak_v") switch_peak_v = value;
    else if (name == "c_switch_bench_pf") c_switch_bench_pf = value;
    else if (name == "ctrl_stop_ns") ctrl_stop_ns = value;
    else if (name == "ctrl_arm_ns") ctrl_arm_ns = value;
    else if (name == "ctrl_disarm_ns") ctrl_disarm_ns = value;
    else if (name == "ctrl_ready_ns") ctrl_ready_ns = value;
    else if (name == "comp_rise_ns" || name == "comp_rise_weak_ns") return;
    else $fatal(1, "kq_channel: unknown parameter %s", name);
    if (!(value > 0.0)) $fatal(1, "kq_channel: %s = %g is not positive", name, value);
  endtask

  function automatic string missing;
    if (vex_v <= 0.0) return "vex_v";
    if (r_neutral_ohm <= 0.0) return "r_neutral_ohm";
    if (c_spad_pf <= 0.0) return "c_spad_pf";
    if (c_bump_pf <= 0.0) return "c_bump_pf";
    if (c_node_pf <= 0.0) return "c_node_pf";
    if (i_latch_ua <= 0.0) return "i_latch_ua";
    if (vth_v <= 0.0) return "vth_v";
    if (vddh_v <= 0.0) return "vddh_v";
    if (vdd_v <= 0.0) return "vdd_v";
    if (r_sense_ohm <= 0.0) return "r_sense_ohm";
    if (comp_fixed_ns <= 0.0) return "comp_fixed_ns";
    if (comp_charge_vns <= 0.0) return "comp_charge_vns";
    if (comp_fall_ns <= 0.0) return "comp_fall_ns";
    if (comp_release_ns <= 0.0) return "comp_release_ns";
    if (late_ns <= 0.0) return "late_ns";
    if (ls_up_rise_ns <= 0.0) return "ls_up_rise_ns";
    if (ls_up_fall_ns <= 0.0) return "ls_up_fall_ns";
    if (hit_rise_ns <= 0.0) return "hit_rise_ns";
    if (hit_fall_ns <= 0.0) return "hit_fall_ns";
    if (awake_ns <= 0.0) return "awake_ns";
    if (holdoff_ns <= 0.0) return "holdoff_ns";
    if (timer_reset_ns <= 0.0) return "timer_reset_ns";
    if (assist_ns <= 0.0) return "assist_ns";
    if (pulldown_ns <= 0.0) return "pulldown_ns";
    if (pullup_ns <= 0.0) return "pullup_ns";
    if (switch_peak_v <= 0.0) return "switch_peak_v";
    if (c_switch_bench_pf <= 0.0) return "c_switch_bench_pf";
    if (ctrl_stop_ns <= 0.0) return "ctrl_stop_ns";
    if (ctrl_arm_ns <= 0.0) return "ctrl_arm_ns";
    if (ctrl_disarm_ns <= 0.0) return "ctrl_disarm_ns";
    if (ctrl_ready_ns <= 0.0) return "ctrl_ready_ns";
    return "";
  endfunction

  task automatic load_parameters;
    string path, line, name, rest;
    real value;
    int file, fields;
    if (!$value$plusargs("kq_params=%s", path)) $fatal(1, "kq_channel: no +kq_params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kq_channel: can't read %s", path);
    while ($fgets(line, file)) begin
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "kq_channel: garbled line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(file);
    loaded = 1;
    if (missing() != "") $fatal(1, "kq_channel: %s lacks %s", path, missing());
  endtask

  // derived node constants
  real c_anode_pf, g_sense, g_assist, g_quench, tau_pulldown, tau_pullup;

  initial begin
    load_parameters();
    c_anode_pf = c_spad_pf + c_bump_pf + c_node_pf;
    g_sense = 1.0 / r_sense_ohm;

    // the switch bench times the assist and the quench pmos on its own anode load;
    // both are taken as conductances that give the same times
    tau_pulldown = pulldown_ns / $ln(vddh_v / 0.1);
    g_assist = c_switch_bench_pf * 1e-3 / tau_pulldown - g_sense;
    if (g_assist <= 0.0) $fatal(1, "kq_channel: pulldown_ns %g is slower than the sense path alone", pulldown_ns);
    tau_pullup = pullup_ns / $ln((vddh_v - switch_peak_v) / 0.2);
    g_quench = c_switch_bench_pf * 1e-3 / tau_pullup;
  end

  // controller, as synthesised, with its delays lumped at its outputs
  logic hit_n, awake, late, done_hold, done_watch;
  logic arm_c, assist_c, en_c, start_hold_c, start_watch_c, stop_set_n, ready_c;
  logic arm, assist, en, start_hold, start_watch;

  kq_ctrl ctrl (
      .rst(rst), .gate(gate), .hit_n(hit_n), .awake(awake), .late(late), .stop(stop),
      .done_hold(done_hold), .done_watch(done_watch), .arm(arm_c), .assist(assist_c),
      .en(en_c), .start_hold(start_hold_c), .start_watch(start_watch_c),
      .stop_set_n(stop_set_n), .ready(ready_c)
  );

  assign #(ctrl_arm_ns, ctrl_disarm_ns) arm = arm_c;
  assign #(ctrl_arm_ns, ctrl_disarm_ns) assist = assist_c;
  assign #(ctrl_arm_ns, ctrl_arm_ns) en = en_c;
  assign #(ctrl_arm_ns, ctrl_arm_ns) start_hold = start_hold_c;
  assign #(ctrl_arm_ns, ctrl_arm_ns) start_watch = start_watch_c;
  assign #(ctrl_ready_ns, ctrl_disarm_ns) ready = ready_c;

  // stop latch and filter: a set pulse gives a whole Stop or none
  logic stop_set_seen;
  assign #(STOP_SET_MIN_NS, 0) stop_set_seen = ~stop_set_n;

  always @(posedge stop_set_seen) begin
    #(ctrl_stop_ns - STOP_SET_MIN_NS);
    if (!rst && !done_hold) stop = 1'b1;
  end
  always @(posedge rst or posedge done_hold) stop = 1'b0;
  initial stop = 1'b0;

  // level shifters up
  logic arm_h, assist_h, en_h;
  assign #(ls_up_rise_ns, ls_up_fall_ns) arm_h = arm;
  assign #(ls_up_rise_ns, ls_up_fall_ns) assist_h = assist;
  assign #(ls_up_rise_ns, ls_up_fall_ns) en_h = en;

  // timers: inertial, so a start shorter than the delay leaves done low
  assign #(holdoff_ns, timer_reset_ns) done_hold = start_hold;
  assign #(holdoff_ns, timer_reset_ns) done_watch = start_watch;

  // bias wake-up
  logic awake_h;
  assign #(awake_ns, 0) awake_h = en_h;

  // reset assist one-shot in kq_switch
  logic assist_on_h = 1'b0;
  int assist_shot = 0;
  always @(posedge assist_h) begin
    int shot;
    shot = ++assist_shot;
    assist_on_h = 1'b1;
    #(assist_ns);
    if (shot == assist_shot) assist_on_h = 1'b0;
  end
  always @(negedge assist_h) begin
    assist_shot++;
    assist_on_h = 1'b0;
  end

  // comparator clamp, release and release timer; the timer runs only while arming
  logic unclamped, released, late_h;
  assign unclamped = awake_h & ~assist_on_h;
  assign #(comp_release_ns, 0) released = unclamped;
  assign #(late_ns, 0) late_h = unclamped & assist_h;

  // SPAD and anode node
  real anode = 0.0;
  logic avalanche = 1'b0;
  logic idle = 1'b0;
  logic kick = 1'b0;

  function automatic real spad_current(input real v);
    return (vex_v - v) / r_neutral_ohm;
  endfunction

  always @(trigger or arm_h or assist_on_h) kick = 1'b1;

  // C dV/dt = (vex - V)/Rn + (vddh - V) Gq - V (Gs + Ga), each piece held for one step
  real v_target;

  task automatic advance_anode(input real step_ns);
    real g_total, tau_ns;
    real g_spad, g_pull_up, g_pull_down;
    g_spad = avalanche ? 1.0 / r_neutral_ohm : 0.0;
    g_pull_up = arm_h ? 0.0 : g_quench;
    g_pull_down = (arm_h ? g_sense : 0.0) + (assist_on_h ? g_assist : 0.0);
    g_total = g_spad + g_pull_up + g_pull_down;
    if (g_total <= 0.0) return;
    v_target = (g_spad * vex_v + g_pull_up * vddh_v) / g_total;
    tau_ns = c_anode_pf * 1e-3 / g_total;
    anode = v_target + (anode - v_target) * $exp(-step_ns / tau_ns);
  endtask

  // the comparator trips comp_fixed_ns after its overdrive integral reaches comp_charge_vns
  real overdrive_integral = 0.0;
  logic above_goal = 1'b0;
  logic hit_law;
  assign #(comp_fixed_ns, comp_fall_ns) hit_law = above_goal;

  task automatic advance_comparator(input real step_ns);
    if (anode > vth_v) begin
      overdrive_integral += (anode - vth_v) * step_ns;
      if (overdrive_integral >= comp_charge_vns) above_goal = 1'b1;
    end else begin
      overdrive_integral = 0.0;
      above_goal = 1'b0;
    end
  endtask

  // the loop sleeps while nothing moves, so a 1 ms frame costs only its edges
  always begin
    wait (loaded > 0);
    forever begin
      if (idle) begin
        wait (kick);
        idle = 1'b0;
      end
      kick = 1'b0;
      #(STEP_NS);
      if (trigger && spad_current(anode) > i_latch_ua * 1e-6) avalanche = 1'b1;
      advance_anode(STEP_NS);
      advance_comparator(STEP_NS);
      if (avalanche && spad_current(anode) < i_latch_ua * 1e-6) avalanche = 1'b0;
      idle = !avalanche && !trigger && !kick && $abs(anode - v_target) < SETTLED_V
             && above_goal == (anode > vth_v);
    end
  end

  // comparator output and level shifters down
  logic hit_h;
  assign hit_h = ~released | hit_law;
  assign #(hit_fall_ns, hit_rise_ns) hit_n = ~hit_h;
  assign #(hit_rise_ns, hit_fall_ns) awake = awake_h;
  assign #(hit_rise_ns, hit_fall_ns) late = late_h;

endmodule
