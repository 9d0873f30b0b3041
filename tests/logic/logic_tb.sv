// logic_tb: self-checking testbench of ctl in ctl_env
`timescale 1ns / 1fs

module logic_tb;
  localparam real T_ES = 2200.0;
  localparam real T_EB = 500.0;
  localparam real T_RA = 20000.0;
  localparam real T_HOLD = 50000.0;
  localparam real T_DRV = 5.0;
  localparam real T_ZCD = 10.0;

  logic pd, bias_ok, co, cld, cmpp, zc;
  logic mi, moi, mgb, mb, mob, md;
  logic burst, zcd_sel, energize_h, drain_h, energize_b, drain_b;

  ctl_env #(
    .T_ES_NS(T_ES), .T_EB_NS(T_EB), .T_RA_NS(T_RA), .T_HOLD_NS(T_HOLD),
    .T_DRV_NS(T_DRV), .T_ZCD_NS(T_ZCD)
  ) dut (.*);

  // ---------------------------------------------------------------------------------------------
  // power stage: inductor current from the switch states, zcd's reading of it

  // vS 0.5 V at its maximum-power point; L 100 uH
  localparam real L_UH = 100.0;
  localparam real V_IN = 0.25;
  localparam real V_OUT = 1.0;
  localparam real V_BAT = 1.8;
  localparam real V_DIODE = 0.7;
  localparam real I_TRIP = 0.5;

  real il;                 // mA, LXA to LXB
  real slope;              // mA/ns
  realtime t_il;
  bit lxa_free, lxb_free;

  // move il to now; a body diode stops conducting at zero current
  task automatic settle_il();
    real il_next;
    il_next = il + slope * ($realtime - t_il);
    if ((lxa_free || lxb_free) && ((il > 0.0 && il_next < 0.0) || (il < 0.0 && il_next > 0.0)))
      il_next = 0.0;
    il = il_next;
    t_il = $realtime;
  endtask

  // node voltages from the switches, or the body diode that the current opens
  task automatic find_slope();
    real v_lxa, v_lxb;
    lxa_free = !(mi === 1'b1 || moi === 1'b1);
    lxb_free = !(mgb === 1'b1 || mb === 1'b1 || mob === 1'b1);
    if (mi === 1'b1) v_lxa = V_IN;
    else if (moi === 1'b1) v_lxa = V_OUT;
    else v_lxa = (il > 0.0) ? -V_DIODE : V_BAT + V_DIODE;
    if (mgb === 1'b1) v_lxb = 0.0;
    else if (mb === 1'b1) v_lxb = V_BAT;
    else if (mob === 1'b1) v_lxb = V_OUT;
    else v_lxb = (il > 0.0) ? V_BAT + V_DIODE : -V_DIODE;
    if ((lxa_free || lxb_free) && il == 0.0) slope = 0.0;
    else slope = (v_lxa - v_lxb) / L_UH;
  endtask

  // zcd reads the current through MI (harvest) or through MGB and its body diode (buck)
  task automatic read_zcd();
    real sensed;
    if (zcd_sel !== 1'b1) sensed = (mi === 1'b1) ? il : 0.0;
    else sensed = (mgb === 1'b1 || (lxb_free && il < 0.0)) ? -il : 0.0;
    zc = !(sensed > I_TRIP);
  endtask

  // time to the next of -I_TRIP, 0 and I_TRIP in the current's direction, a picosecond past it
  function automatic real next_crossing();
    real targets[3];
    real best;
    targets[0] = -I_TRIP;
    targets[1] = 0.0;
    targets[2] = I_TRIP;
    best = -1.0;
    foreach (targets[k]) begin
      real dt;
      if (slope == 0.0) continue;
      dt = (targets[k] - il) / slope;
      if (dt > 1e-9 && (best < 0.0 || dt < best)) best = dt;
    end
    return (best < 0.0) ? best : best + 0.001;
  endfunction

  bit seen_vout_energize;
  realtime t_vout_energize;

  initial begin : power_stage
    real dt;
    il = 0.0;
    slope = 0.0;
    t_il = 0.0;
    zc = 1'b1;
    forever begin
      settle_il();
      find_slope();
      read_zcd();
      if (moi === 1'b1 && il > I_TRIP && !seen_vout_energize) begin
        seen_vout_energize = 1;
        t_vout_energize = $realtime;
      end
      dt = next_crossing();
      if (dt > 0.0) begin
        fork
          #(dt);
          @(mi or moi or mgb or mb or mob or zcd_sel);
        join_any
        disable fork;
      end else begin
        @(mi or moi or mgb or mb or mob or zcd_sel);
      end
    end
  end

  // ---------------------------------------------------------------------------------------------
  // monitors: each hazard's first time in the current case

  bit seen_mi_moi, seen_mgb_moi_harvest, seen_lxb_overlap, seen_switch_in_pd;
  realtime t_mi_moi, t_mgb_moi_harvest, t_lxb_overlap, t_switch_in_pd;
  bit parked;              // power-down or bias lost, and the park time past

  always @(mi or moi) if (mi === 1'b1 && moi === 1'b1 && !seen_mi_moi) begin
    seen_mi_moi = 1;
    t_mi_moi = $realtime;
  end

  always @(mgb or moi or energize_h or drain_h)
    if (mgb === 1'b1 && moi === 1'b1 && (energize_h === 1'b1 || drain_h === 1'b1) && !seen_mgb_moi_harvest) begin
      seen_mgb_moi_harvest = 1;
      t_mgb_moi_harvest = $realtime;
    end

  // MI and MOI: at least 5 ns from one switch off to the other on
  localparam real T_DEAD = 5.0;
  bit seen_short_dead;
  realtime t_short_dead, short_dead, t_mi_fell, t_moi_fell;
  initial begin
    t_mi_fell = -1e9;
    t_moi_fell = -1e9;
  end
  always @(negedge mi) t_mi_fell = $realtime;
  always @(negedge moi) t_moi_fell = $realtime;
  always @(posedge moi) if ($realtime - t_mi_fell < T_DEAD && !seen_short_dead) begin
    seen_short_dead = 1;
    t_short_dead = $realtime;
    short_dead = $realtime - t_mi_fell;
  end
  always @(posedge mi) if ($realtime - t_moi_fell < T_DEAD && !seen_short_dead) begin
    seen_short_dead = 1;
    t_short_dead = $realtime;
    short_dead = $realtime - t_moi_fell;
  end

  always @(mgb or mb or mob)
    if (((mgb & mb) | (mgb & mob) | (mb & mob)) === 1'b1 && !seen_lxb_overlap) begin
      seen_lxb_overlap = 1;
      t_lxb_overlap = $realtime;
    end

  always @(mi or moi or mgb or mb or mob or md or parked)
    if (parked && ({mi, moi, mgb, mb, mob} !== 5'b0 || md !== 1'b1) && !seen_switch_in_pd) begin
      seen_switch_in_pd = 1;
      t_switch_in_pd = $realtime;
    end

  // edges of the current case
  int n_harvest, n_mb_harvest, n_mob_harvest, n_buck, n_mi_edges, n_moi_edges, n_burst_edges;
  realtime t_energize_h, t_drain_h_end, t_mgb_on, t_harvest_mgb_off, t_mb_on, t_mob_off;
  realtime t_mi_off, t_mi_on, t_moi_on, t_moi_off, t_burst_on, t_burst_off;
  real il_mob_off;
  real buck_energize;      // MB on to MGB on, ns
  bit mgb_harvest;

  always @(posedge energize_h) begin n_harvest++; t_energize_h = $realtime; end
  always @(negedge drain_h) t_drain_h_end = $realtime;
  always @(posedge mgb) begin
    t_mgb_on = $realtime;
    mgb_harvest = (energize_h === 1'b1);
    if (drain_b === 1'b1) buck_energize = t_mgb_on - t_mb_on;
  end
  always @(negedge mgb) if (mgb_harvest) t_harvest_mgb_off = $realtime;
  always @(posedge mb) begin
    t_mb_on = $realtime;
    if (drain_h === 1'b1) n_mb_harvest++;
    if (energize_b === 1'b1) n_buck++;
  end
  always @(posedge mob) if (drain_h === 1'b1) n_mob_harvest++;
  always @(negedge mob) begin t_mob_off = $realtime; settle_il(); il_mob_off = il; end
  always @(mi) begin n_mi_edges++; if (mi === 1'b1) t_mi_on = $realtime; else t_mi_off = $realtime; end
  always @(moi) begin n_moi_edges++; if (moi === 1'b1) t_moi_on = $realtime; else t_moi_off = $realtime; end
  always @(burst) begin n_burst_edges++; if (burst === 1'b1) t_burst_on = $realtime; else t_burst_off = $realtime; end

  // print every edge with +trace
  bit trace;
  initial trace = $test$plusargs("trace");
  always @(mi or moi or mgb or mb or mob or md or burst or energize_h or drain_h or energize_b or drain_b or zc or pd or cld or cmpp or co)
    if (trace)
      $display("%12.3f ns  pd %b co %b cld %b cmpp %b | mi %b moi %b mgb %b mb %b mob %b md %b | burst %b energize %b%b drain %b%b zc %b | il %6.3f mA",
               $realtime, pd, co, cld, cmpp, mi, moi, mgb, mb, mob, md, burst, energize_h, energize_b, drain_h, drain_b, zc,
               il + slope * ($realtime - t_il));

  task automatic clear_case();
    seen_mi_moi = 0;
    seen_mgb_moi_harvest = 0;
    seen_lxb_overlap = 0;
    seen_short_dead = 0;
    seen_switch_in_pd = 0;
    seen_vout_energize = 0;
    n_harvest = 0;
    n_mb_harvest = 0;
    n_mob_harvest = 0;
    n_buck = 0;
    n_mi_edges = 0;
    n_moi_edges = 0;
    n_burst_edges = 0;
    t_energize_h = -1;
    t_drain_h_end = -1;
    t_mgb_on = -1;
    t_harvest_mgb_off = -1;
    t_mb_on = -1;
    t_mob_off = -1;
    t_mi_on = -1;
    t_mi_off = -1;
    t_moi_on = -1;
    t_moi_off = -1;
    t_burst_on = -1;
    t_burst_off = -1;
    il_mob_off = 0.0;
    buck_energize = 0.0;
  endtask

  // ---------------------------------------------------------------------------------------------
  // checks

  int failures, checks, case_failures;
  string case_name;
  string group;
  int group_cases, group_failed_cases, group_printed;
  bit group_quiet;
  string first_miss, last_miss;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      if (!group_quiet || group_printed < 6) $display("FAIL %s: %s", case_name, what);
      if (group_quiet && group_printed == 6) $display("  (further misses of %s not printed)", group);
      if (group_quiet) group_printed++;
    end
  endtask

  // the hazards that no case may show
  task automatic check_hazards();
    check(!seen_mi_moi, $sformatf("MI and MOI on together at %0.3f ns", t_mi_moi));
    check(!seen_mgb_moi_harvest, $sformatf("MGB on with MOI during a harvest packet at %0.3f ns", t_mgb_moi_harvest));
    check(!seen_vout_energize, $sformatf("current from VOUT into L through MOI at %0.3f ns", t_vout_energize));
    check(!seen_lxb_overlap, $sformatf("two of MGB, MB and MOB on together at %0.3f ns", t_lxb_overlap));
    check(!seen_short_dead, $sformatf("%0.3f ns between MI and MOI at %0.3f ns, expected at least %0.1f ns",
                                      short_dead, t_short_dead, T_DEAD));
  endtask

  task automatic begin_group(input string name, input bit quiet);
    group = name;
    group_quiet = quiet;
    group_cases = 0;
    group_failed_cases = 0;
    group_printed = 0;
  endtask

  task automatic end_group();
    $display("%-40s %5d cases, %4d with a miss", group, group_cases, group_failed_cases);
    if (group_quiet && group_failed_cases > 0) $display("  misses from '%s' to '%s'", first_miss, last_miss);
  endtask

  // ---------------------------------------------------------------------------------------------
  // stimuli

  // park in power-down with vO in its window
  task automatic park_case(input string name, input bit co_level, input bit cmpp_level);
    case_name = name;
    case_failures = 0;
    group_cases++;
    if (trace) $display("case %s", name);
    parked = 0;
    pd = 1'b1;
    bias_ok = 1'b1;
    cld = 1'b1;
    co = co_level;
    cmpp = cmpp_level;
    #2000;
    check((^{mi, moi, mgb, mb, mob, md, burst, zcd_sel, energize_h, drain_h, energize_b, drain_b}) !== 1'bx,
          $sformatf("an output unknown in power-down: %b", {mi, moi, mgb, mb, mob, md, burst, zcd_sel, energize_h, drain_h, energize_b, drain_b}));
    clear_case();
  endtask

  // then release it in harvest mode
  task automatic begin_case(input string name, input bit co_level, input bit cmpp_level);
    park_case(name, co_level, cmpp_level);
    pd = 1'b0;
    #2000;
  endtask

  task automatic end_case();
    check_hazards();
    if (case_failures > 0) begin
      if (group_failed_cases == 0) first_miss = case_name;
      last_miss = case_name;
      group_failed_cases++;
    end
    cld = 1'b1;
    cmpp = 1'b0;
    pd = 1'b1;
    #1000;
  endtask

  // enter battery assist from harvest idle and let two buck packets run
  task automatic enter_assist();
    cld = 1'b0;
    #2000;
  endtask

  // ---------------------------------------------------------------------------------------------
  // cases

  task automatic harvest_packets();
    begin_group("harvest", 0);

    begin_case("harvest to VOUT with CP_O low", 1'b0, 1'b0);
    cmpp = 1'b1;
    #4000;
    cmpp = 1'b0;
    #1000;
    check(n_harvest == 1, $sformatf("%0d harvest packets, expected 1", n_harvest));
    check(t_harvest_mgb_off - t_mgb_on > T_ES - 5.0 && t_harvest_mgb_off - t_mgb_on < T_ES + 5.0,
          $sformatf("MGB on for %0.1f ns, expected tES %0.1f ns", t_harvest_mgb_off - t_mgb_on, T_ES));
    check(n_mob_harvest == 1 && n_mb_harvest == 0,
          $sformatf("drained %0d times by MOB and %0d by MB, expected MOB once", n_mob_harvest, n_mb_harvest));
    check(il_mob_off >= 0.0 && il_mob_off <= I_TRIP,
          $sformatf("MOB off at %0.3f mA, expected between 0 and the zcd trip", il_mob_off));
    check(mi === 1'b1 && moi === 1'b0 && burst === 1'b0, "not back in harvest idle");
    end_case();

    begin_case("harvest to VBAT with CP_O high", 1'b1, 1'b0);
    cmpp = 1'b1;
    #4000;
    cmpp = 1'b0;
    #1000;
    check(n_harvest == 1, $sformatf("%0d harvest packets, expected 1", n_harvest));
    check(n_mb_harvest == 1 && n_mob_harvest == 0,
          $sformatf("drained %0d times by MB and %0d by MOB, expected MB once", n_mb_harvest, n_mob_harvest));
    end_case();

    begin_case("destination taken at the end of tES (CP_O rises)", 1'b0, 1'b0);
    cmpp = 1'b1;
    #1000;
    co = 1'b1;
    #3000;
    cmpp = 1'b0;
    #1000;
    check(n_mb_harvest == 1 && n_mob_harvest == 0,
          $sformatf("drained %0d times by MB and %0d by MOB, expected MB once", n_mb_harvest, n_mob_harvest));
    end_case();

    begin_case("destination taken at the end of tES (CP_O falls)", 1'b1, 1'b0);
    cmpp = 1'b1;
    #1000;
    co = 1'b0;
    #3000;
    cmpp = 1'b0;
    #1000;
    check(n_mob_harvest == 1 && n_mb_harvest == 0,
          $sformatf("drained %0d times by MOB and %0d by MB, expected MOB once", n_mob_harvest, n_mb_harvest));
    end_case();

    begin_case("re-arm wait with CP_MPP held high", 1'b0, 1'b0);
    cmpp = 1'b1;
    #(T_ES + 2000.0);
    begin
      realtime first_drain_end;
      first_drain_end = t_drain_h_end;
      #(T_RA + 2000.0);
      check(n_harvest == 2, $sformatf("%0d harvest packets in tES + tRA + 3 us, expected 2", n_harvest));
      check(t_energize_h - first_drain_end > T_RA && t_energize_h - first_drain_end < T_RA + 50.0,
            $sformatf("second packet %0.1f ns after the first drain ended, expected the re-arm wait %0.1f ns",
                      t_energize_h - first_drain_end, T_RA));
    end
    end_case();

    end_group();
  endtask

  task automatic assist_packets();
    begin_group("battery assist", 0);

    begin_case("assist entry and buck packets", 1'b0, 1'b0);
    cld = 1'b0;
    #3000;
    check(burst === 1'b1 && t_burst_on > 0, "assist not entered");
    check(t_mi_off > 0 && t_moi_on > t_mi_off, $sformatf("MOI on at %0.3f ns, not after MI off at %0.3f ns", t_moi_on, t_mi_off));
    check(n_buck >= 2, $sformatf("%0d buck packets in 3 us, expected at least 2", n_buck));
    check(buck_energize > T_EB - 5.0 && buck_energize < T_EB + 20.0,
          $sformatf("MB to MGB %0.1f ns, expected tEB %0.1f ns", buck_energize, T_EB));
    cmpp = 1'b1;
    #2000;
    check(n_harvest == 0, $sformatf("%0d harvest packets in assist, expected 0", n_harvest));
    begin
      int packets;
      packets = n_buck;
      cld = 1'b1;
      #2000;
      check(n_buck - packets <= 1, $sformatf("%0d buck packets after CP_LD rose, expected at most 1", n_buck - packets));
    end
    end_case();

    end_group();
  endtask

  // R1: the assist holds through short CP_LD highs and ends after t_hold
  task automatic assist_hold();
    begin_group("assist hold", 0);

    begin_case("CP_LD high 5 us then low", 1'b0, 1'b0);
    enter_assist();
    cld = 1'b1;
    #1000;
    n_mi_edges = 0;
    n_moi_edges = 0;
    n_burst_edges = 0;
    #4000;
    cld = 1'b0;
    #2000;
    check(n_mi_edges == 0 && n_moi_edges == 0, $sformatf("MI toggled %0d times, MOI %0d times", n_mi_edges, n_moi_edges));
    check(n_burst_edges == 0 && burst === 1'b1, "assist left");
    end_case();

    begin_case("CP_LD high 45 us then low", 1'b0, 1'b0);
    enter_assist();
    cld = 1'b1;
    #1000;
    n_mi_edges = 0;
    n_moi_edges = 0;
    n_burst_edges = 0;
    #44000;
    cld = 1'b0;
    #2000;
    check(n_mi_edges == 0 && n_moi_edges == 0, $sformatf("MI toggled %0d times, MOI %0d times", n_mi_edges, n_moi_edges));
    check(n_burst_edges == 0 && burst === 1'b1, "assist left");
    end_case();

    begin_case("CP_LD high 60 us", 1'b0, 1'b0);
    enter_assist();
    begin
      realtime t_cld_high;
      cld = 1'b1;
      t_cld_high = $realtime;
      #60000;
      check(burst === 1'b0 && t_burst_off > t_cld_high, "assist not ended");
      check(t_burst_off - t_cld_high > T_HOLD && t_burst_off - t_cld_high < T_HOLD + 1000.0,
            $sformatf("assist ended %0.1f ns after CP_LD rose, expected t_hold %0.1f ns and at most one packet",
                      t_burst_off - t_cld_high, T_HOLD));
      check(mi === 1'b1 && moi === 1'b0, "MI not on and MOI not off after the assist");
      check(t_moi_off > t_cld_high && t_mi_on > t_moi_off,
            $sformatf("MI on at %0.3f ns, not after MOI off at %0.3f ns", t_mi_on, t_moi_off));
    end
    end_case();

    end_group();
  endtask

  // R4: CP_LD falling during a harvest packet
  task automatic harvest_abort();
    begin_group("CP_LD during a packet", 0);

    for (int co_level = 1; co_level >= 0; co_level--) begin
      begin_case($sformatf("CP_LD falls 1 us into an energize, CP_O %0d", co_level), co_level[0], 1'b0);
      begin
        realtime t_cld_low;
        cmpp = 1'b1;
        #1000;
        cld = 1'b0;
        t_cld_low = $realtime;
        #5000;
        check(n_harvest == 1, $sformatf("%0d harvest packets, expected 1", n_harvest));
        check(t_harvest_mgb_off > t_cld_low && t_harvest_mgb_off - t_cld_low < T_DRV + 2.0,
              $sformatf("MGB off %0.3f ns after CP_LD fell, expected within %0.1f ns", t_harvest_mgb_off - t_cld_low, T_DRV + 2.0));
        check(n_mob_harvest == 1 && n_mb_harvest == 0,
              $sformatf("drained %0d times by MOB and %0d by MB, expected MOB once", n_mob_harvest, n_mb_harvest));
        check(il_mob_off >= 0.0 && il_mob_off <= I_TRIP,
              $sformatf("MOB off at %0.3f mA, expected between 0 and the zcd trip", il_mob_off));
        check(burst === 1'b1 && t_moi_on > t_mob_off && t_moi_on > t_mi_off,
              "assist not entered after the drain, with MI off before MOI on");
        check(n_buck >= 2, $sformatf("%0d buck packets, expected at least 2", n_buck));
      end
      end_case();
    end

    begin_case("CP_LD falls 100 ns into a drain to VBAT", 1'b1, 1'b0);
    cmpp = 1'b1;
    #(1000.0 + T_ES + 100.0);
    cld = 1'b0;
    #5000;
    check(n_mb_harvest == 1 && n_mob_harvest == 0,
          $sformatf("drained %0d times by MB and %0d by MOB, expected MB once", n_mb_harvest, n_mob_harvest));
    check(burst === 1'b1 && t_moi_on > t_drain_h_end, "assist not entered after the drain");
    check(n_buck >= 2, $sformatf("%0d buck packets, expected at least 2", n_buck));
    end_case();

    end_group();
  endtask

  // PD or bias_ok low mid-packet parks every switch
  task automatic power_down(input string name, input int phase, input bit by_bias);
    begin_case(name, 1'b0, 1'b0);
    case (phase)
      0: begin cmpp = 1'b1; #1000; end                  // harvest energize
      1: begin cmpp = 1'b1; #(T_ES + 200.0); end        // harvest drain
      2: begin cld = 1'b0; #200; end                    // buck energize
      3: begin cld = 1'b0; #(T_EB + 150.0); end         // buck drain
      default: begin cld = 1'b0; #2000; cld = 1'b1; #5000; end  // assist hold
    endcase
    if (by_bias) bias_ok = 1'b0;
    else pd = 1'b1;
    #(T_DRV + 2.0);
    parked = 1;
    #1000;
    cmpp = 1'b1;
    cld = 1'b0;
    #5000;
    cld = 1'b1;
    cmpp = 1'b0;
    #2000;
    check(!seen_switch_in_pd, $sformatf("a power switch on or MD off at %0.3f ns while parked", t_switch_in_pd));
    parked = 0;
    end_case();
  endtask

  task automatic power_downs();
    begin_group("power-down mid-packet", 0);
    power_down("PD in a harvest energize", 0, 0);
    power_down("PD in a harvest drain", 1, 0);
    power_down("PD in a buck energize", 2, 0);
    power_down("PD in a buck drain", 3, 0);
    power_down("PD in the assist hold", 4, 0);
    power_down("bias_ok low in a harvest energize", 0, 1);
    power_down("bias_ok low in a buck drain", 3, 1);
    end_group();
  endtask

  // bias_ok rising with vO below CP_LD's trip, as in a wake from 0.8 V
  task automatic start_low(input string name, input bit cmpp_level);
    park_case(name, 1'b0, cmpp_level);
    bias_ok = 1'b0;
    #100;
    pd = 1'b0;
    #1000;
    cld = 1'b0;
    #1000;
    bias_ok = 1'b1;
    #6000;
    check(n_mb_harvest == 0, "a harvest packet drained to VBAT");
    check(burst === 1'b1 && n_buck >= 2, $sformatf("assist %b with %0d buck packets, expected on with at least 2", burst, n_buck));
    end_case();
  endtask

  task automatic starts();
    begin_group("start with CP_LD low", 0);
    start_low("bias_ok rises with CP_LD low, CIN charged", 1'b1);
    start_low("bias_ok rises with CP_LD low, CIN below VMPP", 1'b0);
    end_group();
  endtask

  // M1: packets go to VBAT until CP_MPP has been seen low
  task automatic mpp_settling();
    begin_group("CP_MPP settling", 0);

    begin_case("packets after power-down with CIN charged", 1'b0, 1'b1);
    #(T_RA + 4000.0);
    check(n_harvest == 2, $sformatf("%0d harvest packets, expected 2", n_harvest));
    check(n_mb_harvest == 2 && n_mob_harvest == 0,
          $sformatf("drained %0d times by MB and %0d by MOB, expected MB twice", n_mb_harvest, n_mob_harvest));
    cmpp = 1'b0;
    #(T_RA + 1000.0);
    cmpp = 1'b1;
    #4000;
    check(n_harvest == 3 && n_mob_harvest == 1 && n_mb_harvest == 2,
          $sformatf("after CP_MPP low: %0d packets, %0d by MOB, expected the third by MOB", n_harvest, n_mob_harvest));
    end_case();

    begin_case("packets after an assist burst", 1'b0, 1'b0);
    enter_assist();
    cmpp = 1'b1;
    cld = 1'b1;
    #(T_HOLD + 5000.0);
    check(burst === 1'b0, "assist not ended");
    check(n_harvest == 1 && n_mb_harvest == 1 && n_mob_harvest == 0,
          $sformatf("%0d packets, %0d by MB, %0d by MOB, expected one by MB", n_harvest, n_mb_harvest, n_mob_harvest));
    cmpp = 1'b0;
    #(T_RA + 1000.0);
    cmpp = 1'b1;
    #4000;
    check(n_harvest == 2 && n_mob_harvest == 1,
          $sformatf("after CP_MPP low: %0d packets, %0d by MOB, expected the second by MOB", n_harvest, n_mob_harvest));
    end_case();

    end_group();
  endtask

  // R4: CP_LD's fall swept against CP_MPP's rise
  task automatic sweep_mpp_ld(input bit co_level);
    begin_group($sformatf("CP_MPP rise against CP_LD fall, CP_O %0d", co_level), 1);
    for (int step = -200; step <= 200; step++) begin
      real offset;
      offset = step * 0.05;
      begin_case($sformatf("CP_LD %+0.2f ns after CP_MPP, CP_O %0d", offset, co_level), co_level, 1'b0);
      if (offset >= 0.0) begin
        cmpp = 1'b1;
        #(offset);
        cld = 1'b0;
      end else begin
        cld = 1'b0;
        #(-offset);
        cmpp = 1'b1;
      end
      #6000;
      check(n_harvest <= 1 && (n_harvest == 0 || t_energize_h < t_burst_on),
            $sformatf("%0d harvest packets, or one after assist began", n_harvest));
      check(n_mb_harvest == 0, "a harvest packet drained to VBAT");
      check(burst === 1'b1 && n_buck >= 2, $sformatf("assist %b with %0d buck packets, expected on with at least 2", burst, n_buck));
      end_case();
    end
    end_group();
  endtask

  // CP_LD's fall swept against the release of power-down, with CIN charged
  task automatic sweep_release_ld();
    begin_group("PD release against CP_LD fall", 1);
    for (int step = -200; step <= 200; step++) begin
      real offset;
      offset = step * 0.05;
      park_case($sformatf("CP_LD %+0.2f ns after PD release", offset), 1'b0, 1'b1);
      if (offset >= 0.0) begin
        pd = 1'b0;
        #(offset);
        cld = 1'b0;
      end else begin
        cld = 1'b0;
        #(-offset);
        pd = 1'b0;
      end
      #6000;
      check(n_harvest <= 1 && (n_harvest == 0 || t_energize_h < t_burst_on),
            $sformatf("%0d harvest packets, or one after assist began", n_harvest));
      check(n_mb_harvest == 0, "a harvest packet drained to VBAT");
      check(burst === 1'b1 && n_buck >= 2, $sformatf("assist %b with %0d buck packets, expected on with at least 2", burst, n_buck));
      end_case();
    end
    end_group();
  endtask

  // CP_LD's fall swept against the end of tES, CP_O high
  task automatic sweep_es_ld();
    begin_group("tES end against CP_LD fall", 1);
    for (int step = -200; step <= 200; step++) begin
      real offset;
      offset = step * 0.05;
      begin_case($sformatf("CP_LD %+0.2f ns after tES", offset), 1'b1, 1'b0);
      cmpp = 1'b1;
      @(posedge energize_h);
      #(T_ES + offset);
      cld = 1'b0;
      #6000;
      check(n_harvest == 1, $sformatf("%0d harvest packets, expected 1", n_harvest));
      check(n_mb_harvest + n_mob_harvest == 1, $sformatf("drained %0d times, expected once", n_mb_harvest + n_mob_harvest));
      check(burst === 1'b1 && n_buck >= 2, $sformatf("assist %b with %0d buck packets, expected on with at least 2", burst, n_buck));
      end_case();
    end
    end_group();
  endtask

  // CP_LD's fall swept against the end of the assist hold, through the hold cell's reset
  task automatic sweep_hold_ld();
    begin_group("hold end against CP_LD fall", 1);
    for (int step = -200; step <= 1000; step++) begin
      real offset;
      offset = step * 0.05;
      begin_case($sformatf("CP_LD %+0.2f ns after the hold ends", offset), 1'b0, 1'b0);
      enter_assist();
      cld = 1'b1;
      @(posedge dut.hold_run);
      #(T_HOLD + offset);
      cld = 1'b0;
      #4000;
      begin
        int packets;
        packets = n_buck;
        check(burst === 1'b1 && moi === 1'b1 && mi === 1'b0, $sformatf("assist %b, MI %b, MOI %b, expected assist", burst, mi, moi));
        #2000;
        check(n_buck - packets >= 2, $sformatf("%0d buck packets in 2 us, expected at least 2", n_buck - packets));
      end
      end_case();
    end
    end_group();
  endtask

  // ---------------------------------------------------------------------------------------------

  // stop a case that waits for an edge that never comes
  initial begin
    #200ms;
    $display("stopped at %0.3f ms: a case waited for an edge that never came (%s)", $realtime / 1e6, case_name);
    $fatal(1);
  end

  initial begin
    failures = 0;
    checks = 0;
    pd = 1'b1;
    bias_ok = 1'b0;
    co = 1'b0;
    cld = 1'b1;
    cmpp = 1'b0;
    parked = 0;
    clear_case();
    #1000;

    harvest_packets();
    assist_packets();
    assist_hold();
    harvest_abort();
    power_downs();
    starts();
    mpp_settling();
    sweep_mpp_ld(1'b1);
    sweep_mpp_ld(1'b0);
    sweep_release_ld();
    sweep_es_ld();
    sweep_hold_ld();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
