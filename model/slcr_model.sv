// slcr: real-number model of the three loops
`timescale 1ns/1ps

// hysteretic comparator: out rises a delay after vin passes its rising trip, falls a delay after it
// passes its falling trip; a second set of trips and delays holds at burst bias (CP_LD)
module hcmp_model #(
  parameter real RISE_V = 1.015,
  parameter real FALL_V = 0.995,
  parameter real RISE_NS = 1000.0,
  parameter real FALL_NS = 1000.0,
  parameter real BURST_RISE_V = RISE_V,
  parameter real BURST_FALL_V = FALL_V,
  parameter real BURST_RISE_NS = RISE_NS,
  parameter real BURST_FALL_NS = FALL_NS
) (
  input var real vin,
  input logic    on,
  input logic    burst,
  output logic   out
);
  real rise_v, fall_v, rise_ns, fall_ns;
  real v_last = 0.0, t_last = 0.0;
  logic heading = 0;
  integer order = 0;
  integer due = 0;

  initial out = 0;

  always_comb begin
    rise_v  = burst ? BURST_RISE_V : RISE_V;
    fall_v  = burst ? BURST_FALL_V : FALL_V;
    rise_ns = burst ? BURST_RISE_NS : RISE_NS;
    fall_ns = burst ? BURST_FALL_NS : FALL_NS;
  end

  // the crossing time is interpolated between the last two input values
  function real crossing(input real level);
    if (vin == v_last || $realtime <= t_last)
      crossing = $realtime;
    else
      crossing = t_last + (level - v_last) * ($realtime - t_last) / (vin - v_last);
  endfunction

  task automatic flip(input logic level, input real at);
    real wait_ns;
    heading = level;
    order = order + 1;
    wait_ns = at - $realtime;
    if (wait_ns < 0.0) wait_ns = 0.0;
    due <= #(wait_ns) order;
  endtask

  always @(due) if (due == order && on) out = heading;

  // watch the trip on the side the output is heading from
  always @(vin or rise_v or fall_v) begin
    if (on) begin
      if (!heading && vin > rise_v)
        flip(1'b1, crossing(rise_v) + rise_ns);
      else if (heading && vin < fall_v)
        flip(1'b0, crossing(fall_v) + fall_ns);
    end
    v_last = vin;
    t_last = $realtime;
  end

  // power-down holds out low; at release out rises only where the input is past the rising trip
  always @(on) begin
    order = order + 1;
    if (on) begin
      heading = vin > rise_v;
      out = heading;
    end else begin
      heading = 0;
      out = 0;
    end
  end
endmodule


// the regulator: CIN behind the source, CO, CB behind the battery, the comparators, the switching
// logic with its timers and drivers (ctl_env), and the power stage as averaged currents per packet
module slcr_model #(
  // off-die parts and bench references
  parameter real RS = 1.0e6,
  parameter real CIN = 75.0e-9,
  parameter real CO = 110.0e-9,
  parameter real CB = 2.2e-6,
  parameter real R_BAT = 1.0,
  parameter real L = 100.0e-6,
  parameter real R_L = 5.0,
  parameter real VREFO = 1.005,
  parameter real VREFLD = 0.980,
  parameter real MPP_RATIO = 0.59,
  // comparators: trips against their references, delays
  parameter real CPO_RISE_MV = 10.0,
  parameter real CPO_FALL_MV = -10.0,
  parameter real CPO_RISE_NS = 2000.0,
  parameter real CPO_FALL_NS = 2000.0,
  parameter real CPLD_RISE_MV = 10.0,
  parameter real CPLD_FALL_MV = -10.0,
  parameter real CPLD_RISE_NS = 2000.0,
  parameter real CPLD_FALL_NS = 1000.0,
  parameter real CPLD_BURST_RISE_MV = 10.0,
  parameter real CPLD_BURST_FALL_MV = -10.0,
  parameter real CPLD_BURST_RISE_NS = 200.0,
  parameter real CPLD_BURST_FALL_NS = 200.0,
  parameter real CPMPP_RISE_MV = 0.0,
  parameter real CPMPP_FALL_MV = -5.0,
  parameter real CPMPP_RISE_NS = 2000.0,
  parameter real CPMPP_FALL_NS = 500.0,
  // reference start after power-down release
  parameter real T_BIAS_NS = 100000.0,
  // timers, drivers and zero-current detector
  parameter real T_ES_NS = 2200.0,
  parameter real T_EB_NS = 500.0,
  parameter real T_RA_NS = 20000.0,
  parameter real T_HOLD_NS = 50000.0,
  parameter real T_DRV_NS = 5.0,
  parameter real T_ZCD_NS = 10.0,
  parameter real I_ZCD_H = 0.5e-3,
  parameter real I_ZCD_B = 0.5e-3,
  // switches
  parameter real R_MI = 5.0,
  parameter real R_MOI = 15.0,
  parameter real R_MGB = 4.0,
  parameter real R_MB = 8.0,
  parameter real R_MOB = 24.0,
  // controller's own current from VOUTC and VBATC
  parameter real I_CTL_VO = 20.0e-9,
  parameter real I_CTL_VB = 5.0e-9,
  // integration: the largest move of vO in one step, and the step's bounds
  parameter real DV_STEP = 0.1e-3,
  parameter real DT_MIN_NS = 1.0,
  parameter real DT_MAX_NS = 100000.0,
  // packet plans are stepped at this interval
  parameter real PLAN_NS = 5.0
) (
  input var real vs,        // source's open-circuit voltage
  input var real vbat,      // battery's own voltage
  input logic    battery,   // battery connected behind R_BAT
  input var real i_load,    // radio load on VOUT
  input logic    pd,
  output real    vin,
  output real    vo,
  output real    vb,
  output logic   cld,
  output logic   co,
  output logic   cmpp,
  output logic   burst,
  output logic   zc
);
  localparam integer PLAN_MAX = 20000;

  // phases of the power stage
  localparam integer IDLE = 0, H_ENERGIZE = 1, H_DRAIN_O = 2, H_DRAIN_B = 3, B_ENERGIZE = 4, B_DRAIN = 5;

  logic bias_ok = 0;
  logic mi, moi, mgb, mb, mob, md, zcd_sel, energize_h, drain_h, energize_b, drain_b;
  real vmpp;

  // comparators
  hcmp_model #(.RISE_V(VREFO + 1e-3 * CPO_RISE_MV), .FALL_V(VREFO + 1e-3 * CPO_FALL_MV),
               .RISE_NS(CPO_RISE_NS), .FALL_NS(CPO_FALL_NS))
    cp_o (.vin(vo), .on(~pd), .burst(1'b0), .out(co));
  hcmp_model #(.RISE_V(VREFLD + 1e-3 * CPLD_RISE_MV), .FALL_V(VREFLD + 1e-3 * CPLD_FALL_MV),
               .RISE_NS(CPLD_RISE_NS), .FALL_NS(CPLD_FALL_NS),
               .BURST_RISE_V(VREFLD + 1e-3 * CPLD_BURST_RISE_MV), .BURST_FALL_V(VREFLD + 1e-3 * CPLD_BURST_FALL_MV),
               .BURST_RISE_NS(CPLD_BURST_RISE_NS), .BURST_FALL_NS(CPLD_BURST_FALL_NS))
    cp_ld (.vin(vo), .on(~pd), .burst(burst), .out(cld));

  // CP_MPP compares vIN with VMPP; the model feeds it vIN less VMPP
  real vin_over_mpp;
  hcmp_model #(.RISE_V(1e-3 * CPMPP_RISE_MV), .FALL_V(1e-3 * CPMPP_FALL_MV),
               .RISE_NS(CPMPP_RISE_NS), .FALL_NS(CPMPP_FALL_NS))
    cp_mpp (.vin(vin_over_mpp), .on(~pd), .burst(1'b0), .out(cmpp));

  // reference: bias_ok a start time after power-down release
  integer bias_order = 0, bias_due = 0;
  always @(pd) begin
    bias_order = bias_order + 1;
    bias_ok = 0;
    if (!pd) bias_due <= #(T_BIAS_NS) bias_order;
  end
  always @(bias_due) if (bias_due == bias_order && !pd) bias_ok = 1;

  // switching logic, timers and drivers
  ctl_env #(.T_ES_NS(T_ES_NS), .T_EB_NS(T_EB_NS), .T_RA_NS(T_RA_NS), .T_HOLD_NS(T_HOLD_NS),
            .T_DRV_NS(T_DRV_NS), .T_ZCD_NS(T_ZCD_NS))
    u_ctl (.pd(pd), .bias_ok(bias_ok), .co(co), .cld(cld), .cmpp(cmpp), .zc(zc),
           .mi(mi), .moi(moi), .mgb(mgb), .mb(mb), .mob(mob), .md(md),
           .burst(burst), .zcd_sel(zcd_sel), .energize_h(energize_h), .drain_h(drain_h),
           .energize_b(energize_b), .drain_b(drain_b));

  // ---------------------------------------------------------------- power stage
  // Each phase of a packet is one loop, L di/dt = v - R i, through the capacitors it connects:
  //   harvest energize  VIN -> MI -> L -> MGB -> GND      v = vIN
  //   harvest drain     VIN -> MI -> L -> MOB -> VOUT     v = vIN - vO   (or MB -> VBAT, v = vIN - vB)
  //   buck energize     VBAT -> MB -> L -> MOI -> VOUT    v = vB - vO
  //   buck drain        GND -> MGB -> L -> MOI -> VOUT    v = -vO
  // At its start the phase is planned, stepped every PLAN_NS from the inductor's current with the
  // capacitors moving under it; the nodes then see the plan's average current for the phase, and the
  // plan's exact charge where the phase actually ends.
  real plan_i [0:PLAN_MAX];
  real plan_q [0:PLAN_MAX];
  real plan_ein [0:PLAN_MAX];
  real plan_eout [0:PLAN_MAX];
  integer plan_n = 0;
  integer phase = IDLE;
  real phase_start = 0.0;
  real i_avg = 0.0;
  real i_coil = 0.0;         // inductor current carried from one phase into the next
  real i_zcd = 0.0;

  // node currents of the phase now running (A)
  real draw_vin = 0.0, into_vo = 0.0, into_vb = 0.0;

  // packet and energy records
  real e_harvest_in = 0.0;   // out of CIN, packets drained into VOUT
  real e_harvest_out = 0.0;  // into VOUT from those packets
  real e_packet_in = 0.0, e_packet_out = 0.0;
  real e_damped = 0.0;
  real q_vo_from_vb = 0.0;   // buck charge into VOUT
  integer harvest_packets = 0, harvest_to_vo = 0, harvest_to_vb = 0, buck_packets = 0, shorts = 0;
  real last_drain_end_ma = 0.0;

  function real loop_v(input integer kind, input real v_in, input real v_o, input real v_b);
    case (kind)
      H_ENERGIZE: loop_v = v_in;
      H_DRAIN_O:  loop_v = v_in - v_o;
      H_DRAIN_B:  loop_v = v_in - v_b;
      B_ENERGIZE: loop_v = v_b - v_o;
      B_DRAIN:    loop_v = -v_o;
      default:    loop_v = 0.0;
    endcase
  endfunction

  function real loop_r(input integer kind);
    case (kind)
      H_ENERGIZE: loop_r = R_MI + R_L + R_MGB;
      H_DRAIN_O:  loop_r = R_MI + R_L + R_MOB;
      H_DRAIN_B:  loop_r = R_MI + R_L + R_MB;
      B_ENERGIZE: loop_r = R_MB + R_L + R_MOI;
      B_DRAIN:    loop_r = R_MGB + R_L + R_MOI;
      default:    loop_r = 1.0;
    endcase
  endfunction

  // energy source and sink of a phase: the node the current leaves and the one it enters
  function real source_v(input integer kind, input real v_in, input real v_b);
    source_v = (kind == H_ENERGIZE || kind == H_DRAIN_O || kind == H_DRAIN_B) ? v_in :
               (kind == B_ENERGIZE) ? v_b : 0.0;
  endfunction

  function real sink_v(input integer kind, input real v_o, input real v_b);
    sink_v = (kind == H_DRAIN_O || kind == B_ENERGIZE || kind == B_DRAIN) ? v_o :
             (kind == H_DRAIN_B) ? v_b : 0.0;
  endfunction

  // plan a phase from current i0 for at most span_ns; a drain is planned to its zero-current trip
  // and then the delay of the zcd, the logic and the drivers
  task plan_phase(input integer kind, input real i0, input real span_ns, input logic to_trip, input real trip);
    real h, i, v_in, v_o, v_b, q, ein, eout, k1, k2, i_mid, tail_ns;
    integer k, stop_k;
    h = PLAN_NS * 1e-9;
    i = i0; v_in = vin; v_o = vo; v_b = vb; q = 0.0; ein = 0.0; eout = 0.0;
    stop_k = to_trip ? PLAN_MAX : $rtoi(span_ns / PLAN_NS);
    if (stop_k > PLAN_MAX) stop_k = PLAN_MAX;
    tail_ns = -1.0;
    plan_i[0] = i; plan_q[0] = 0.0; plan_ein[0] = 0.0; plan_eout[0] = 0.0;
    k = 0;
    while (k < stop_k) begin
      // midpoint step of the loop equation
      k1 = (loop_v(kind, v_in, v_o, v_b) - loop_r(kind) * i) / L;
      i_mid = i + 0.5 * h * k1;
      k2 = (loop_v(kind, v_in - (kind <= H_DRAIN_B ? 0.5 * h * i / CIN : 0.0),
                   v_o + ((kind == H_DRAIN_O || kind == B_ENERGIZE || kind == B_DRAIN) ? 0.5 * h * i / CO : 0.0),
                   v_b + ((kind == H_DRAIN_B) ? 0.5 * h * i / CB : (kind == B_ENERGIZE) ? -0.5 * h * i / CB : 0.0))
            - loop_r(kind) * i_mid) / L;
      q = q + h * i_mid;
      ein = ein + h * i_mid * source_v(kind, v_in, v_b);
      eout = eout + h * i_mid * sink_v(kind, v_o, v_b);
      if (kind <= H_DRAIN_B) v_in = v_in - h * i_mid / CIN;
      if (kind == H_DRAIN_O || kind == B_ENERGIZE || kind == B_DRAIN) v_o = v_o + h * i_mid / CO;
      if (kind == H_DRAIN_B) v_b = v_b + h * i_mid / CB;
      if (kind == B_ENERGIZE) v_b = v_b - h * i_mid / CB;
      i = i + h * k2;
      k = k + 1;
      plan_i[k] = i; plan_q[k] = q; plan_ein[k] = ein; plan_eout[k] = eout;
      if (to_trip && tail_ns < 0.0 && i <= trip) begin
        tail_ns = T_ZCD_NS + 2.0 * T_DRV_NS;
        stop_k = k + $rtoi(tail_ns / PLAN_NS);
        if (stop_k > PLAN_MAX) stop_k = PLAN_MAX;
      end
    end
    plan_n = k;
  endtask

  // plan value at a time into the phase, held at the plan's last current beyond its end
  function real plan_at_q(input real tau_ns);
    integer k;
    real f;
    if (plan_n == 0) plan_at_q = 0.0;
    else if (tau_ns >= plan_n * PLAN_NS) plan_at_q = plan_q[plan_n] + plan_i[plan_n] * (tau_ns - plan_n * PLAN_NS) * 1e-9;
    else begin
      k = $rtoi(tau_ns / PLAN_NS);
      f = tau_ns / PLAN_NS - k;
      plan_at_q = plan_q[k] + f * (plan_q[k + 1] - plan_q[k]);
    end
  endfunction

  function real plan_at_i(input real tau_ns);
    integer k;
    real f;
    if (plan_n == 0) plan_at_i = 0.0;
    else if (tau_ns >= plan_n * PLAN_NS) plan_at_i = plan_i[plan_n];
    else begin
      k = $rtoi(tau_ns / PLAN_NS);
      f = tau_ns / PLAN_NS - k;
      plan_at_i = plan_i[k] + f * (plan_i[k + 1] - plan_i[k]);
    end
  endfunction

  function real plan_energy(input real tau_ns, input logic out_side);
    integer k;
    real f, last, a, b;
    if (plan_n == 0) plan_energy = 0.0;
    else begin
      if (tau_ns >= plan_n * PLAN_NS) begin
        k = plan_n - 1; f = 1.0;
      end else begin
        k = $rtoi(tau_ns / PLAN_NS); f = tau_ns / PLAN_NS - k;
      end
      a = out_side ? plan_eout[k] : plan_ein[k];
      b = out_side ? plan_eout[k + 1] : plan_ein[k + 1];
      plan_energy = a + f * (b - a);
    end
  endfunction

  // zero-current detector: high unless the sensed switch (MI, or MGB in assist) carries current
  // above its trip; the crossing times come from the plan
  integer zc_order = 0, zc_due = 0;
  logic zc_next = 1;
  always @(zc_due) if (zc_due == zc_order) zc = zc_next;

  task schedule_zc;
    integer k;
    logic sensed;
    real trip, at;
    zc_order = zc_order + 1;
    sensed = zcd_sel ? mgb : mi;
    trip = zcd_sel ? I_ZCD_B : I_ZCD_H;
    if (!sensed) begin
      zc = 1;
    end else if (phase == IDLE) begin
      // a dead time between two phases of a packet: L's current flows on through the body diodes
      zc = !(i_coil > trip);
    end else begin
      // the state now, then the next crossing of the trip within the plan
      k = $rtoi(($realtime - phase_start) / PLAN_NS);
      if (k > plan_n) k = plan_n;
      zc = !(plan_i[k] > trip);
      while (k < plan_n && ((plan_i[k] > trip) == (plan_i[k + 1] > trip))) k = k + 1;
      if (k < plan_n) begin
        zc_next = !(plan_i[k + 1] > trip);
        at = phase_start + (k + (trip - plan_i[k]) / (plan_i[k + 1] - plan_i[k])) * PLAN_NS;
        zc_due <= #((at > $realtime) ? at - $realtime : 0.0) zc_order;
      end
    end
  endtask

  function integer phase_of(input logic s_mi, s_moi, s_mgb, s_mb, s_mob);
    if (s_mi && s_mgb && !s_mob && !s_mb && !s_moi) phase_of = H_ENERGIZE;
    else if (s_mi && s_mob && !s_mgb && !s_mb && !s_moi) phase_of = H_DRAIN_O;
    else if (s_mi && s_mb && !s_mgb && !s_mob && !s_moi) phase_of = H_DRAIN_B;
    else if (s_moi && s_mb && !s_mgb && !s_mob && !s_mi) phase_of = B_ENERGIZE;
    else if (s_moi && s_mgb && !s_mb && !s_mob && !s_mi) phase_of = B_DRAIN;
    else phase_of = IDLE;
  endfunction

  // end the running phase: its exact charge and energy, and the current it leaves in L
  task end_phase;
    real tau, dq;
    tau = $realtime - phase_start;
    if (phase != IDLE) begin
      dq = plan_at_q(tau) - i_avg * tau * 1e-9;
      if (phase <= H_DRAIN_B) vin = vin - dq / CIN;
      if (phase == H_DRAIN_O || phase == B_ENERGIZE || phase == B_DRAIN) vo = vo + dq / CO;
      if (phase == H_DRAIN_B) vb = vb + dq / CB;
      if (phase == B_ENERGIZE) vb = vb - dq / CB;
      if (phase == B_ENERGIZE || phase == B_DRAIN) q_vo_from_vb = q_vo_from_vb + plan_at_q(tau);
      if (phase <= H_DRAIN_B) e_packet_in = e_packet_in + plan_energy(tau, 1'b0);
      if (phase == H_DRAIN_O) e_packet_out = e_packet_out + plan_energy(tau, 1'b1);
      i_coil = plan_at_i(tau);
    end
    draw_vin = 0.0; into_vo = 0.0; into_vb = 0.0; i_avg = 0.0;
  endtask

  task start_phase(input integer kind);
    real span_ns;
    logic to_trip;
    real trip;
    phase = kind;
    phase_start = $realtime;
    plan_n = 0;
    if (kind != IDLE) begin
      to_trip = (kind == H_DRAIN_O || kind == H_DRAIN_B || kind == B_DRAIN);
      trip = (kind == B_DRAIN) ? I_ZCD_B : I_ZCD_H;
      span_ns = (kind == H_ENERGIZE) ? T_ES_NS : T_EB_NS;
      plan_phase(kind, i_coil, span_ns, to_trip, trip);
      i_avg = plan_q[plan_n] / (plan_n * PLAN_NS * 1e-9);
      draw_vin = (kind <= H_DRAIN_B) ? i_avg : 0.0;
      into_vo = (kind == H_DRAIN_O || kind == B_ENERGIZE || kind == B_DRAIN) ? i_avg : 0.0;
      into_vb = (kind == H_DRAIN_B) ? i_avg : (kind == B_ENERGIZE) ? -i_avg : 0.0;
    end
  endtask

  // packets counted at the logic's latches
  always @(posedge energize_h) harvest_packets = harvest_packets + 1;
  always @(posedge energize_b) buck_packets = buck_packets + 1;

  // a harvest packet's energy, out of CIN and into its destination, once its drain has ended
  task close_packet(input integer ended);
    if (ended == H_DRAIN_O) begin
      harvest_to_vo = harvest_to_vo + 1;
      e_harvest_in = e_harvest_in + e_packet_in;
      e_harvest_out = e_harvest_out + e_packet_out;
    end else if (ended == H_DRAIN_B)
      harvest_to_vb = harvest_to_vb + 1;
    e_packet_in = 0.0;
    e_packet_out = 0.0;
  endtask

  // switch events: the phase changes a hair later, so that edges the drivers make at the same
  // instant count as one handover; the damper takes what is left in L
  integer switch_order = 0, switch_due = 0;
  always @(mi or moi or mgb or mb or mob or md) begin
    switch_order = switch_order + 1;
    switch_due <= #(0.001) switch_order;
  end

  always @(switch_due) if (switch_due == switch_order) begin
    integer next;
    advance();
    next = phase_of(mi, moi, mgb, mb, mob);
    if ((mi && moi) || (mgb && mb) || (mob && mgb) || (mob && mb)) shorts = shorts + 1;
    if (next != phase) begin
      end_phase();
      if (phase == H_DRAIN_O || phase == H_DRAIN_B) close_packet(phase);
      // between phases of one packet (dead time) the current stays in L; only the damper ends it
      if (next == IDLE && md) begin
        last_drain_end_ma = 1e3 * i_coil;
        e_damped = e_damped + 0.5 * L * i_coil * i_coil;
        i_coil = 0.0;
      end
      start_phase(next);
    end else if (next == IDLE && md && i_coil != 0.0) begin
      last_drain_end_ma = 1e3 * i_coil;
      e_damped = e_damped + 0.5 * L * i_coil * i_coil;
      i_coil = 0.0;
    end
    schedule_zc();
    plan_step();
  end

  always @(zcd_sel) schedule_zc();

  // ---------------------------------------------------------------- nodes
  //   CIN dvIN/dt = (vS - vIN)/RS - draw_vin                      exact over a step (tau = RS CIN)
  //   CO  dvO/dt  = into_vo - i_load - I_CTL_VO - ctl_vo
  //   CB  dvB/dt  = into_vb - ctl_vb + (vbat - vB)/R_BAT          exact over a step (tau = R_BAT CB)
  // The blocks on vmax (I_CTL_VB) draw from whichever of VBAT and VOUT is the higher, as vmax_sel does.
  real t_last = 0.0;
  real load_now = 0.0;
  real dt_max_ns = DT_MAX_NS;
  real e_source = 0.0;       // delivered by the source into VIN
  event tick;

  function real ctl_vb;
    ctl_vb = (vb >= vo) ? I_CTL_VB : 0.0;
  endfunction

  function real ctl_vo;
    ctl_vo = (vb >= vo) ? 0.0 : I_CTL_VB;
  endfunction

  task advance;
    real dt, v_end, decay;
    dt = ($realtime - t_last) * 1e-9;
    if (dt > 0.0) begin
      v_end = vs - RS * draw_vin;
      decay = $exp(-dt / (RS * CIN));
      e_source = e_source + dt * (vs - vin) * vin / RS;
      vin = v_end + (vin - v_end) * decay;
      vo = vo + (into_vo - load_now - I_CTL_VO - ctl_vo()) * dt / CO;
      if (battery) begin
        v_end = vbat + R_BAT * (into_vb - ctl_vb());
        decay = $exp(-dt / (R_BAT * CB));
        vb = v_end + (vb - v_end) * decay;
      end else
        vb = vb + (into_vb - ctl_vb()) * dt / CB;
      t_last = $realtime;
    end
    vmpp = MPP_RATIO * vs;
    vin_over_mpp = vin - vmpp;
    -> tick;
  endtask

  // a load change ends the step at the old current
  always @(i_load) begin
    advance();
    load_now = i_load;
    plan_step();
  end

  // time until a node moving at rate reaches level; never if it moves away
  function real time_to(input real v, input real rate, input real level);
    time_to = ((level - v) * rate > 0.0) ? (level - v) / rate : 1.0e30;
  endfunction

  // the trip that a comparator's input is heading for
  function real watched(input logic heading, input real rise_v, input real fall_v);
    watched = heading ? fall_v : rise_v;
  endfunction

  initial begin
    vin_over_mpp = 0.0;
    zc = 1;
  end

  // steps: vO moves at most DV_STEP in one, and a step ends just past the next trip that vO or vIN
  // reaches at its present slope, so quiet stretches take few steps; a change of any current plans the
  // next step afresh
  integer step_order = 0, step_due = 0;

  task plan_step;
    real rate_o, rate_in, next_s;
    rate_o = (into_vo - load_now - I_CTL_VO - ctl_vo()) / CO;
    rate_in = ((vs - vin) / RS - draw_vin) / CIN;
    next_s = 1e-9 * dt_max_ns;
    if (rate_o != 0.0 && DV_STEP / (rate_o < 0.0 ? -rate_o : rate_o) < next_s)
      next_s = DV_STEP / (rate_o < 0.0 ? -rate_o : rate_o);
    if (time_to(vo, rate_o, watched(cp_o.heading, cp_o.rise_v, cp_o.fall_v)) < next_s)
      next_s = time_to(vo, rate_o, watched(cp_o.heading, cp_o.rise_v, cp_o.fall_v));
    if (time_to(vo, rate_o, watched(cp_ld.heading, cp_ld.rise_v, cp_ld.fall_v)) < next_s)
      next_s = time_to(vo, rate_o, watched(cp_ld.heading, cp_ld.rise_v, cp_ld.fall_v));
    if (time_to(vin_over_mpp, rate_in, watched(cp_mpp.heading, cp_mpp.rise_v, cp_mpp.fall_v)) < next_s)
      next_s = time_to(vin_over_mpp, rate_in, watched(cp_mpp.heading, cp_mpp.rise_v, cp_mpp.fall_v));
    step_order = step_order + 1;
    step_due <= #(1e9 * next_s + DT_MIN_NS) step_order;
  endtask

  always @(step_due) if (step_due == step_order) begin
    advance();
    plan_step();
  end
endmodule
