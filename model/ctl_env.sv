// ctl_env: switching logic with its timers, drivers and zcd
`timescale 1ns / 1fs

// Run under Icarus (iverilog -g2012), with model/sg13g2_cells.sv. The SR latches and the mutex are
// loops of delayed cells; Icarus keeps four states, so a latch that never resolves shows as x, and
// applies the standard's inertial delay to each cell. Verilator is two-state and, in a trial on a NOR
// pair, placed the latch's edges 60 ps away from the delays that it was given.

// delay cell: done rises once start has been high for t_ns, falls t_clear_ns after start falls
module ctl_env_timer #(
  parameter real T_NS = 1000.0,
  parameter real T_CLEAR_NS = 0.5
) (
  input  logic start,
  output logic done
);
  // a cell at rest has its ramp discharged: done low from power-up, as in cells/dly_*.spice
  initial done = 1'b0;

  always @(posedge start) begin : ramp
    #(T_NS) done = 1'b1;
  end

  always @(negedge start) begin
    disable ramp;
    done <= #(T_CLEAR_NS) 1'b0;
  end
endmodule

// gate driver: a switch follows its drive after t_ns; pulses under 0.5 ns are taken as lost in the
// up-shifter
module ctl_env_switch #(
  parameter real T_NS = 5.0
) (
  input  logic drive,
  output logic on
);
  localparam real T_PULSE_NS = 0.5;
  logic drive_passed;

  assign #(T_PULSE_NS) drive_passed = drive;

  always @(drive_passed) on <= #(T_NS - T_PULSE_NS) drive_passed;
endmodule

module ctl_env #(
  parameter real T_ES_NS = 2200.0,   // tES: energize of a harvest packet
  parameter real T_EB_NS = 500.0,    // tEB: energize of a buck packet
  parameter real T_RA_NS = 20000.0,  // re-arm wait after a harvest drain
  parameter real T_HOLD_NS = 50000.0,// assist hold: CP_LD high this long ends assist
  parameter real T_DRV_NS = 5.0,     // enable to switch on/off, and back to the sensed mi_on/moi_on
  parameter real T_ZCD_NS = 10.0     // zc input to the logic
) (
  input  logic pd, bias_ok, co, cld, cmpp,
  input  logic zc,                   // drain current down to the zcd trip (from the power stage)
  output logic mi, moi, mgb, mb, mob, md,   // switch states, 1 = conducting
  output logic burst, zcd_sel, energize_h, drain_h, energize_b, drain_b
);
  // done falls three gates after start in dly_es and dly_eb, and once the ramp is discharged in
  // dly_hold: 27 ns at tt on blk_dly_hold (16 to 44 ns over the corners), and an estimated 2.5 times
  // that in the re-arm's cell, whose ramp capacitor is 2.5 times larger
  localparam real T_CLEAR_LATCH_NS = 0.3;
  localparam real T_CLEAR_HOLD_NS = 27.0;
  localparam real T_CLEAR_RA_NS = 67.0;
  // mi_on and moi_on: sense inverter and pull-up
  localparam real T_SENSE_NS = 0.5;

  logic es_start, ra_start, eb_start, hold_run;
  logic es_done, ra_done, eb_done, hold_done;
  logic en_mi, en_moi, en_mgb, en_mb, en_mob, en_md;
  logic mi_on, moi_on, mi_gate;
  logic zcd_en, zc_delayed, zc_seen;

  ctl u_ctl (
    .pd, .bias_ok, .co, .cld, .cmpp,
    .es_done, .ra_done, .eb_done, .hold_done,
    .zc(zc_seen), .mi_on, .moi_on, .mi_gate,
    .en_mi, .en_moi, .en_mgb, .en_mb, .en_mob, .en_md,
    .es_start, .ra_start, .eb_start, .hold_run,
    .zcd_en, .zcd_sel, .burst
  );

  // timers
  ctl_env_timer #(.T_NS(T_ES_NS), .T_CLEAR_NS(T_CLEAR_LATCH_NS)) u_es (.start(es_start), .done(es_done));
  ctl_env_timer #(.T_NS(T_EB_NS), .T_CLEAR_NS(T_CLEAR_LATCH_NS)) u_eb (.start(eb_start), .done(eb_done));
  ctl_env_timer #(.T_NS(T_RA_NS), .T_CLEAR_NS(T_CLEAR_RA_NS)) u_ra (.start(ra_start), .done(ra_done));
  ctl_env_timer #(.T_NS(T_HOLD_NS), .T_CLEAR_NS(T_CLEAR_HOLD_NS)) u_hold (.start(hold_run), .done(hold_done));

  // drivers; MGB waits for MB and MOB sensed off, MB and MOB for MGB
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_mi (.drive(en_mi), .on(mi));
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_moi (.drive(en_moi), .on(moi));
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_mgb (.drive(en_mgb & ~mb & ~mob), .on(mgb));
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_mb (.drive(en_mb & ~mgb), .on(mb));
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_mob (.drive(en_mob & ~mgb), .on(mob));
  ctl_env_switch #(.T_NS(T_DRV_NS)) u_md (.drive(en_md), .on(md));

  // sensed gates: on from the enable, off once the switch is
  assign #(T_SENSE_NS) mi_on = en_mi | mi;
  assign #(T_SENSE_NS) moi_on = en_moi | moi;
  assign #(T_SENSE_NS) mi_gate = mi;

  // zcd: out high while disabled
  always @(zc) zc_delayed <= #(T_ZCD_NS) zc;
  assign zc_seen = zc_delayed | ~zcd_en;

  // packet phases for the power stage
  assign energize_h = es_start;
  assign drain_h = u_ctl.drain;
  assign energize_b = eb_start;
  assign drain_b = u_ctl.b_drain;
endmodule
