// ctl: switching logic of slcr

// SR latch of two sg13g2 NOR cells, reset dominant
module sr_latch (
  input  logic s,
  input  logic r,
  output logic q
);
  logic qn;
  logic s_gated;

  // gate set with reset so that both inputs high can never meet at the NOR pair
  assign s_gated = s & ~r;

  sg13g2_nor2_1 u_q  (.Y(q),  .A(r),       .B(qn));
  sg13g2_nor2_1 u_qn (.Y(qn), .A(s_gated), .B(q));
endmodule

// mutual exclusion element of two cross-coupled sg13g2 NAND cells
module mutex (
  input  logic req_a,
  input  logic req_b,
  output logic grant_a,
  output logic grant_b
);
  logic hold_a_n;
  logic hold_b_n;

  sg13g2_nand2_1 u_a (.Y(hold_a_n), .A(req_a), .B(hold_b_n));
  sg13g2_nand2_1 u_b (.Y(hold_b_n), .A(req_b), .B(hold_a_n));

  // a grant needs the other side clearly released, which filters the race
  assign grant_a = ~hold_a_n & hold_b_n;
  assign grant_b = ~hold_b_n & hold_a_n;
endmodule

module ctl (
  input  logic pd,         // power-down pin, active high
  input  logic bias_ok,    // reference running
  input  logic co,         // CP_O: vO above its window
  input  logic cld,        // CP_LD: high while vO is above the load-dump trip
  input  logic cmpp,       // CP_MPP: vIN at the maximum-power point
  input  logic es_done,    // tES elapsed
  input  logic ra_done,    // re-arm delay elapsed
  input  logic eb_done,    // tEB elapsed
  input  logic hold_done,  // CP_LD high for t_hold
  input  logic zc,         // drain current down to the zcd trip
  input  logic mi_on,      // MI gate sensed high
  input  logic moi_on,     // MOI gate sensed low
  input  logic mi_gate,    // MI gate sensed high, without its enable
  output logic en_mi,
  output logic en_moi,
  output logic en_mgb,
  output logic en_mb,
  output logic en_mob,
  output logic en_md,
  output logic es_start,
  output logic ra_start,
  output logic eb_start,
  output logic hold_run,
  output logic zcd_en,
  output logic zcd_sel,
  output logic burst
);
  logic ok, rst;
  logic energize, drain, rearm, to_battery, assist;
  logic b_energize, b_drain, zc_armed, mpp_settled;
  logic harvest_idle, harvest_request, assist_request;
  logic harvest_grant, assist_grant;
  logic drain_to_battery;
  logic harvest_paths, assist_paths;
  logic mi_pending;

  assign ok  = bias_ok & ~pd;
  assign rst = ~ok;

  // grant either a harvest packet or battery assist
  assign harvest_idle    = ~energize & ~drain & ~rearm;
  assign harvest_request = ok & ((cmpp & harvest_idle & ~assist) | energize | drain);
  assign assist_request  = ok & (~cld | assist);

  mutex u_mutex (
    .req_a(harvest_request), .req_b(assist_request),
    .grant_a(harvest_grant), .grant_b(assist_grant)
  );

  // switch paths sensed after the drivers
  assign harvest_paths = mi_on & ~moi_on;
  assign assist_paths  = moi_on & ~mi_on;

  // harvest packet: energize, drain, re-arm
  sr_latch u_energize (
    .s(harvest_grant & harvest_idle & cmpp & harvest_paths),
    .r(drain | rst),
    .q(energize)
  );

  // CP_LD low ends an energize at once, as tES does
  sr_latch u_drain (
    .s(energize & (es_done | ~cld)),
    .r(rearm | rst),
    .q(drain)
  );

  sr_latch u_rearm (
    .s(drain & zc),
    .r((ra_done & ~drain) | rst),
    .q(rearm)
  );

  // destination, taken from CP_O at the end of tES; packets go to VBAT until CP_MPP has settled
  assign drain_to_battery = (co | ~mpp_settled) & cld;

  sr_latch u_to_battery (
    .s(energize & ~drain & drain_to_battery),
    .r((energize & ~drain & ~drain_to_battery) | rst),
    .q(to_battery)
  );

  sr_latch u_mpp_settled (
    .s(~assist & harvest_idle & ~cmpp),
    .r(assist | rst),
    .q(mpp_settled)
  );

  // battery assist mode, held until CP_LD has stayed high for t_hold
  sr_latch u_assist (
    .s(assist_grant),
    .r((hold_done & ~b_energize & ~b_drain) | rst),
    .q(assist)
  );

  // buck packets back to back while CP_LD is low
  sr_latch u_b_energize (
    .s(assist & ~cld & assist_paths & ~b_drain),
    .r(b_drain | ~assist | rst),
    .q(b_energize)
  );

  sr_latch u_b_drain (
    .s(b_energize & eb_done),
    .r((zc_armed & zc) | rst),
    .q(b_drain)
  );

  // zcd reads no current while MB conducts, so a buck drain ends only after zcd has seen current
  sr_latch u_zc_armed (
    .s(b_drain & ~zc),
    .r(~b_drain | rst),
    .q(zc_armed)
  );

  // a turn-on of MI runs until its gate is sensed on, so an en_mi pulse shorter than the driver's
  // delay can never leave MI turning on behind MOI's back; power-down still drops it at once.
  // en_moi falls only when assist ends, after at least a hold time, or with ok, so it needs none
  sr_latch u_mi_pending (
    .s(en_mi & ~mi_gate),
    .r(mi_gate | rst),
    .q(mi_pending)
  );

  // switch enables
  assign en_mi  = ok & ((~assist & ~moi_on) | mi_pending);
  assign en_moi = ok & assist & ~mi_on & ~en_mi;
  assign en_mgb = (energize & ~drain & harvest_paths) | (b_drain & assist_paths);
  assign en_mb  = (drain & ~energize & to_battery & ~assist) | (b_energize & ~b_drain & assist_paths);
  assign en_mob = drain & ~energize & ~to_battery & ~assist;
  // damper on whenever no packet is in flight, power-down included, so LX never rings freely
  assign en_md  = ~energize & ~drain & ~b_energize & ~b_drain;

  // delays, zcd and bias
  assign es_start = energize;
  assign ra_start = rearm;
  assign eb_start = b_energize;
  assign hold_run = assist & cld & ~b_energize & ~b_drain;
  assign zcd_en   = ok & (assist | energize | drain);
  assign zcd_sel  = assist;
  assign burst    = assist;
endmodule
