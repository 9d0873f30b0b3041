// ctl reset test
`timescale 1ns / 10ps

module reset_tb;
  localparam int RANDOM_VECTORS = 64;
  localparam int SEED = 20261;

  logic pd;
  logic bias_ok, co, cld, cmpp, es_done, ra_done, eb_done, hold_done, zc, mi_on, moi_on, mi_gate;
  wire en_mi, en_moi, en_mgb, en_mb, en_mob, en_md, es_start, ra_start, eb_start;
  wire hold_run, zcd_en, zcd_sel, burst;

  ctl dut (.*);

  wire [12:0] outputs = {en_mi, en_moi, en_mgb, en_mb, en_mob, en_md, es_start, ra_start, eb_start,
                         hold_run, zcd_en, zcd_sel, burst};
  string names[13] = '{"burst", "zcd_sel", "zcd_en", "hold_run", "eb_start", "ra_start", "es_start",
                       "en_md", "en_mob", "en_mb", "en_mgb", "en_moi", "en_mi"};
  wire [11:0] latches = {dut.\u_mi_pending.u_q .Y, dut.\u_energize.u_q .Y, dut.\u_drain.u_q .Y, dut.\u_rearm.u_q .Y,
                         dut.\u_to_battery.u_q .Y, dut.\u_mpp_settled.u_q .Y, dut.\u_assist.u_q .Y,
                         dut.\u_b_energize.u_q .Y, dut.\u_b_drain.u_q .Y, dut.\u_zc_armed.u_q .Y,
                         dut.\u_mutex.u_a .Y, dut.\u_mutex.u_b .Y};

  logic [12:0] unknown_seen = '0;
  logic [11:0] latches_seen = '0;
  integer seed = SEED;
  integer checks = 0;

  function automatic int ones(input logic [31:0] bits);
    int count = 0;
    for (int i = 0; i < 32; i++) count += (bits[i] === 1'b1);
    return count;
  endfunction

  function automatic int unknown_now();
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++) count += $isunknown(outputs[i]);
    return count;
  endfunction

  task automatic note_unknown();
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
    for (int i = 0; i < $bits(latches); i++) if ($isunknown(latches[i])) latches_seen[i] = 1'b1;
    checks++;
  endtask

  // Make every latch and the mutex unknown again, whatever reset did before.
  task automatic scramble();
    force dut.\u_mi_pending.u_q .Y = 1'bx;
    force dut.\u_mi_pending.u_qn .Y = 1'bx;
    force dut.\u_energize.u_q .Y = 1'bx;
    force dut.\u_energize.u_qn .Y = 1'bx;
    force dut.\u_drain.u_q .Y = 1'bx;
    force dut.\u_drain.u_qn .Y = 1'bx;
    force dut.\u_rearm.u_q .Y = 1'bx;
    force dut.\u_rearm.u_qn .Y = 1'bx;
    force dut.\u_to_battery.u_q .Y = 1'bx;
    force dut.\u_to_battery.u_qn .Y = 1'bx;
    force dut.\u_mpp_settled.u_q .Y = 1'bx;
    force dut.\u_mpp_settled.u_qn .Y = 1'bx;
    force dut.\u_assist.u_q .Y = 1'bx;
    force dut.\u_assist.u_qn .Y = 1'bx;
    force dut.\u_b_energize.u_q .Y = 1'bx;
    force dut.\u_b_energize.u_qn .Y = 1'bx;
    force dut.\u_b_drain.u_q .Y = 1'bx;
    force dut.\u_b_drain.u_qn .Y = 1'bx;
    force dut.\u_zc_armed.u_q .Y = 1'bx;
    force dut.\u_zc_armed.u_qn .Y = 1'bx;
    force dut.\u_mutex.u_a .Y = 1'bx;
    force dut.\u_mutex.u_b .Y = 1'bx;
    #1;
    release dut.\u_mi_pending.u_q .Y;
    release dut.\u_mi_pending.u_qn .Y;
    release dut.\u_energize.u_q .Y;
    release dut.\u_energize.u_qn .Y;
    release dut.\u_drain.u_q .Y;
    release dut.\u_drain.u_qn .Y;
    release dut.\u_rearm.u_q .Y;
    release dut.\u_rearm.u_qn .Y;
    release dut.\u_to_battery.u_q .Y;
    release dut.\u_to_battery.u_qn .Y;
    release dut.\u_mpp_settled.u_q .Y;
    release dut.\u_mpp_settled.u_qn .Y;
    release dut.\u_assist.u_q .Y;
    release dut.\u_assist.u_qn .Y;
    release dut.\u_b_energize.u_q .Y;
    release dut.\u_b_energize.u_qn .Y;
    release dut.\u_b_drain.u_q .Y;
    release dut.\u_b_drain.u_qn .Y;
    release dut.\u_zc_armed.u_q .Y;
    release dut.\u_zc_armed.u_qn .Y;
    release dut.\u_mutex.u_a .Y;
    release dut.\u_mutex.u_b .Y;
  endtask

  // Apply one reset from an unknown state and note what is still unknown.
  task automatic reset_with(input logic power_down, input logic [11:0] others);
    pd = power_down;
    {bias_ok, co, cld, cmpp, es_done, ra_done, eb_done, hold_done, zc, mi_on, moi_on, mi_gate} = others;
    if (!power_down) bias_ok = 1'b0;
    scramble();
    #10;
    note_unknown();
  endtask

  initial begin
    // latches as they power up, with every input known and reset released
    pd = 1'b0;
    {bias_ok, co, cld, cmpp, es_done, ra_done, eb_done, hold_done, zc, mi_on, moi_on, mi_gate} = 12'b101000000101;
    #10;
    $display("unknown_before_reset = %0d", unknown_now());

    // PD at fixed and random input values
    reset_with(1'b1, 12'b000000000000);
    reset_with(1'b1, 12'b111111111111);
    reset_with(1'b1, 12'b101010101010);
    reset_with(1'b1, 12'b010101010101);
    for (int i = 0; i < RANDOM_VECTORS; i++) reset_with(1'b1, 12'($random(seed)));

    // bias_ok low with PD released, at random input values
    for (int i = 0; i < RANDOM_VECTORS; i++) reset_with(1'b0, 12'($random(seed)));

    // release into a quiet state: bias up, vO in its window, MI on
    {bias_ok, co, cld, cmpp, es_done, ra_done, eb_done, hold_done, zc, mi_on, moi_on, mi_gate} = 12'b101000000101;
    #10;
    pd = 1'b0;
    #10;
    note_unknown();

    $display("reset_checks = %0d", checks);
    $display("checked_outputs = %0d", $bits(outputs));
    for (int i = 0; i < $bits(outputs); i++) if (unknown_seen[i]) $display("unknown after reset: %s", names[i]);
    $display("unknown_outputs = %0d", ones(32'(unknown_seen)));
    $display("unknown_latches = %0d of %0d", ones(32'(latches_seen)), $bits(latches));
    $display("reset_tb: done");
    $finish;
  end
endmodule
