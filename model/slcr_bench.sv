// slcr model bench: one scenario from a file
`timescale 1ns/1ps

module slcr_bench;
  `include "params.svh"

  localparam integer LOAD_MAX = 64;

  real vs = 0.3, vbat = 1.8;
  logic battery = 1;
  real i_load = 20e-9;
  logic pd = 1;
  real vo0 = 1.0, vin0 = 0.1, vb0 = 1.8;
  real pd_until = 20e-6, stop_at = 1e-3;
  real record_from = 1e30, record_dt = 1e-6, record_dv = 1e-3;
  real stop_vb = 0.0, stop_vb_low = 0.0, dt_max = 0.0;
  real load_t [0:LOAD_MAX - 1];
  real load_i [0:LOAD_MAX - 1];
  integer loads = 0;
  reg [8*256-1:0] wave_path = "wave.txt";
  integer wave = 0;

  wire real vin, vo, vb;
  wire cld, co, cmpp, burst, zc;

  slcr_model #(
    .CPO_RISE_MV(CPO_RISE_MV), .CPO_FALL_MV(CPO_FALL_MV), .CPO_RISE_NS(CPO_RISE_NS), .CPO_FALL_NS(CPO_FALL_NS),
    .CPLD_RISE_MV(CPLD_RISE_MV), .CPLD_FALL_MV(CPLD_FALL_MV), .CPLD_RISE_NS(CPLD_RISE_NS), .CPLD_FALL_NS(CPLD_FALL_NS),
    .CPLD_BURST_RISE_MV(CPLD_BURST_RISE_MV), .CPLD_BURST_FALL_MV(CPLD_BURST_FALL_MV),
    .CPLD_BURST_RISE_NS(CPLD_BURST_RISE_NS), .CPLD_BURST_FALL_NS(CPLD_BURST_FALL_NS),
    .CPMPP_RISE_MV(CPMPP_RISE_MV), .CPMPP_FALL_MV(CPMPP_FALL_MV), .CPMPP_RISE_NS(CPMPP_RISE_NS), .CPMPP_FALL_NS(CPMPP_FALL_NS),
    .T_BIAS_NS(T_BIAS_NS), .T_ES_NS(T_ES_NS), .T_EB_NS(T_EB_NS), .T_RA_NS(T_RA_NS), .T_HOLD_NS(T_HOLD_NS),
    .T_DRV_NS(T_DRV_NS), .T_ZCD_NS(T_ZCD_NS), .I_ZCD_H(I_ZCD_H), .I_ZCD_B(I_ZCD_B),
    .R_MI(R_MI), .R_MOI(R_MOI), .R_MGB(R_MGB), .R_MB(R_MB), .R_MOB(R_MOB),
    .I_CTL_VO(I_CTL_VO), .I_CTL_VB(I_CTL_VB)
  ) dut (
    .vs(vs), .vbat(vbat), .battery(battery), .i_load(i_load), .pd(pd),
    .vin(vin), .vo(vo), .vb(vb), .cld(cld), .co(co), .cmpp(cmpp), .burst(burst), .zc(zc)
  );

  // scenario: one "key value" a line; "load TIME CURRENT" lines give the load's corners
  task read_scenario(input reg [8*256-1:0] path);
    integer fd, got;
    reg [8*256-1:0] line;
    reg [8*32-1:0] key;
    real a, b;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model error: cannot open scenario %0s", path);
      $finish;
    end
    while (!$feof(fd)) begin
      line = 0;
      got = $fgets(line, fd);
      key = 0;
      if (got > 0) got = $sscanf(line, "%s %f %f", key, a, b);
      if (got > 0 && key[8*32-1 -: 8] != "#" && key != 0) begin
        if (key == "vs") vs = a;
        else if (key == "vbat") vbat = a;
        else if (key == "battery") battery = (a != 0.0);
        else if (key == "vo0") vo0 = a;
        else if (key == "vin0") vin0 = a;
        else if (key == "vb0") vb0 = a;
        else if (key == "pd_until") pd_until = a;
        else if (key == "stop") stop_at = a;
        else if (key == "record_from") record_from = a;
        else if (key == "record_dt") record_dt = a;
        else if (key == "record_dv") record_dv = a;
        else if (key == "stop_vb") stop_vb = a;
        else if (key == "stop_vb_low") stop_vb_low = a;
        else if (key == "dt_max") dt_max = a;
        else if (key == "wave") got = $sscanf(line, "%s %s", key, wave_path);
        else if (key == "load") begin
          if (got != 3 || loads >= LOAD_MAX) begin
            $display("model error: bad load line: %0s", line);
            $finish;
          end
          load_t[loads] = a;
          load_i[loads] = b;
          loads = loads + 1;
        end else begin
          $display("model error: unknown scenario line: %0s", line);
          $finish;
        end
      end
    end
    $fclose(fd);
  endtask

  // waveform: every step from record_from, elsewhere when vO moves record_dv or record_dt passes
  real t_written = -1.0, vo_written = 0.0;
  task write_sample;
    real t;
    t = 1e-9 * $realtime;
    if (wave != 0 && (t >= record_from || t - t_written >= record_dt || (vo - vo_written > record_dv) || (vo_written - vo > record_dv))) begin
      $fdisplay(wave, "%.9e %.7e %.7e %.7e %0d %0d %0d %0d", t, vo, vin, vb, cld === 1'b1, co === 1'b1,
                cmpp === 1'b1, burst === 1'b1);
      t_written = t;
      vo_written = vo;
    end
  endtask
  always @(dut.tick) begin
    write_sample();
    if (stop_vb > 0.0 && vb >= stop_vb) finish_run();
    if (stop_vb_low > 0.0 && vb <= stop_vb_low) finish_run();
  end
  always @(cld or co or cmpp or burst) if (wave != 0) begin
    $fdisplay(wave, "%.9e %.7e %.7e %.7e %0d %0d %0d %0d", 1e-9 * $realtime, vo, vin, vb, cld === 1'b1,
              co === 1'b1, cmpp === 1'b1, burst === 1'b1);
  end

  // load: held between corners, ramps in ten steps
  task play_load;
    integer k, n;
    for (k = 0; k < loads; k = k + 1) begin
      if (1e9 * load_t[k] > $realtime) begin
        if (k > 0 && load_i[k] != load_i[k - 1]) begin
          for (n = 1; n <= 10; n = n + 1) begin
            #((1e9 * load_t[k] - $realtime) / (11 - n));
            i_load = load_i[k - 1] + (load_i[k] - load_i[k - 1]) * n / 10.0;
          end
        end else
          #(1e9 * load_t[k] - $realtime);
      end
      i_load = load_i[k];
    end
  endtask

  initial begin
    reg [8*256-1:0] path;
    if (!$value$plusargs("scenario=%s", path)) begin
      $display("model error: no +scenario=FILE");
      $finish;
    end
    read_scenario(path);
    dut.vin = vin0;
    dut.vo = vo0;
    dut.vb = vb0;
    if (dt_max > 0.0) dut.dt_max_ns = 1e9 * dt_max;
    dut.advance();
    dut.plan_step();
    wave = $fopen(wave_path, "w");
    if (wave == 0) begin
      $display("model error: cannot write %s", wave_path);
      $finish;
    end
    $fdisplay(wave, "# time_s vo_v vin_v vb_v cld co cmpp burst");
    if (loads > 0) i_load = load_i[0];
    fork
      play_load();
      begin
        #(1e9 * pd_until);
        pd = 0;
      end
      begin
        #(1e9 * stop_at);
        finish_run();
      end
    join
  end

  task finish_run;
    dut.advance();
    write_sample();
    $fclose(wave);
    $display("model_end_s = %.9e", 1e-9 * $realtime);
    $display("vo_end_v = %.7e", vo);
    $display("vin_end_v = %.7e", vin);
    $display("vb_end_v = %.7e", vb);
    $display("harvest_packets = %0d", dut.harvest_packets);
    $display("harvest_to_vo = %0d", dut.harvest_to_vo);
    $display("harvest_to_vb = %0d", dut.harvest_to_vb);
    $display("buck_packets = %0d", dut.buck_packets);
    $display("e_harvest_in_j = %.7e", dut.e_harvest_in);
    $display("e_harvest_out_j = %.7e", dut.e_harvest_out);
    $display("e_damped_j = %.7e", dut.e_damped);
    $display("e_source_j = %.7e", dut.e_source);
    $display("q_buck_c = %.7e", dut.q_vo_from_vb);
    $display("last_drain_end_ma = %.5f", dut.last_drain_end_ma);
    $display("switch_shorts = %0d", dut.shorts);
    $finish;
  endtask
endmodule
