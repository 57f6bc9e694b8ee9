// Production trim and readings on the nominal model and its mismatch draws (model bench).
`timescale 1ns / 1ps

module tb_model;

  logic       rst = 1'b1, strobe = 1'b0, search = 1'b1;
  logic [5:0] trim = 6'd31;
  real        i_in = 0.0, vrefc = 1.65;
  real        out;
  logic       comp;

  alcitrim_model dut (.*);

  // mismatch spreads, 1 sigma
  real    sigma_r_fixed_rel = 0.0, sigma_r_half_rel = 0.0, sigma_c_ratio_rel = 0.0;
  real    sigma_r_seg_rel [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real    sigma_out_offset_v = 0.0, sigma_reading_offset_v = 0.0, sigma_cmp_offset_v = 0.0;
  // the mean of the kit's mismatch instances against the nominal models, relative: the draws
  // are centred on it (design review DR37)
  real    shift_r_fixed_rel = 0.0, shift_r_half_rel = 0.0, shift_c_ratio_rel = 0.0;
  real    shift_r_seg_rel [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

  // one draw's deviations, in sigmas
  real    dev_fixed, dev_half, dev_c_ratio, dev_out, dev_reading, dev_cmp;
  real    dev_seg [0:5];

  string  trim_file, read_file, cold_file, hot_file, spreads_file, records_file;
  integer draws = 200, seed = 1, records = 0;

  function automatic real unit_normal();
    unit_normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  `include "param_file.svh"

  task load_spreads(input string path);
    param_load(path);
  endtask

  function automatic logic param_apply(input string name, input real value);
    integer k;
    param_apply = 1'b1;
    k = param_index(name, "sigma_r_seg_rel");
    if (k >= 0) sigma_r_seg_rel[k] = value;
    else if (param_index(name, "shift_r_seg_rel") >= 0)
      shift_r_seg_rel[param_index(name, "shift_r_seg_rel")] = value;
    else if (name == "shift_r_fixed_rel") shift_r_fixed_rel = value;
    else if (name == "shift_r_half_rel") shift_r_half_rel = value;
    else if (name == "shift_c_ratio_rel") shift_c_ratio_rel = value;
    else if (name == "sigma_r_fixed_rel") sigma_r_fixed_rel = value;
    else if (name == "sigma_r_half_rel") sigma_r_half_rel = value;
    else if (name == "sigma_c_ratio_rel") sigma_c_ratio_rel = value;
    else if (name == "sigma_out_offset_v") sigma_out_offset_v = value;
    else if (name == "sigma_reading_offset_v") sigma_reading_offset_v = value;
    else if (name == "sigma_cmp_offset_v") sigma_cmp_offset_v = value;
    else param_apply = 1'b0;
  endfunction

  logic   drawn = 1'b0;

  task draw_deviations(input logic nominal);
    drawn = !nominal;
    dev_fixed = nominal ? 0.0 : unit_normal();
    for (int k = 0; k < 6; k++) dev_seg[k] = nominal ? 0.0 : unit_normal();
    dev_half = nominal ? 0.0 : unit_normal();
    dev_c_ratio = nominal ? 0.0 : unit_normal();
    dev_out = nominal ? 0.0 : unit_normal();
    dev_reading = nominal ? 0.0 : unit_normal();
    dev_cmp = nominal ? 0.0 : unit_normal();
  endtask

  // the model at one temperature with this draw's mismatch; readings without OUT's noise
  task set_model(input string path, input logic decision_noise);
    real cmp_noise;
    dut.load(path);
    cmp_noise = dut.cmp_noise_v;
    dut.r_fixed_ohm = dut.r_fixed_ohm * (1.0 + (drawn ? shift_r_fixed_rel : 0.0)
                                         + sigma_r_fixed_rel * dev_fixed);
    for (int k = 0; k < 6; k++)
      dut.r_seg_ohm[k] = dut.r_seg_ohm[k] * (1.0 + (drawn ? shift_r_seg_rel[k] : 0.0)
                                             + sigma_r_seg_rel[k] * dev_seg[k]);
    dut.r_half_ohm = dut.r_half_ohm * (1.0 + (drawn ? shift_r_half_rel : 0.0)
                                       + sigma_r_half_rel * dev_half);
    dut.c_ratio = dut.c_ratio * (1.0 + (drawn ? shift_c_ratio_rel : 0.0)
                                 + sigma_c_ratio_rel * dev_c_ratio);
    dut.out_offset_reset_v = dut.out_offset_reset_v + sigma_out_offset_v * dev_out;
    dut.out_offset_int_v = dut.out_offset_int_v + sigma_out_offset_v * dev_out
                           + sigma_reading_offset_v * dev_reading;
    dut.cmp_offset_v = dut.cmp_offset_v + sigma_cmp_offset_v * dev_cmp;
    dut.cmp_noise_v = decision_noise ? cmp_noise : 0.0;
    dut.noise_int_v = 0.0;
    dut.noise_reset_v = 0.0;
  endtask

  `include "trim_search.svh"

  task automatic read_gain(input integer code, output real gain);
    real  reading;
    logic decision;
    trim = 6'(code);
    search = 1'b0;
    i_in = I_READ_A;
    frame(1'b0, reading, decision);
    gain = reading / I_READ_A;
  endtask

  // the reading at zero input, in V
  task automatic read_zero(input integer code, output real reading);
    logic decision;
    trim = 6'(code);
    search = 1'b0;
    i_in = 0.0;
    frame(1'b0, reading, decision);
  endtask

  real    trip, gain_trim, gain_cold, gain_hot, gain_read, zero_read, deviation, drift;
  real    worst_deviation = 0.0, worst_drift = 0.0, gain_min = 1.0e30, gain_max = 0.0;
  real    gain_sum = 0.0, gain_squares = 0.0, spread;
  real    nominal_trip, nominal_gain, nominal_cold, nominal_hot;
  integer code, nominal_code, code_min = 64, code_max = -1, failures = 0;
  logic   ok;

  initial begin
    if (!$value$plusargs("trim=%s", trim_file) || !$value$plusargs("read=%s", read_file) ||
        !$value$plusargs("cold=%s", cold_file) || !$value$plusargs("hot=%s", hot_file) ||
        !$value$plusargs("spreads=%s", spreads_file))
      $fatal(1, "tb_model: +trim= +read= +cold= +hot= +spreads= are all needed");
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    if (draws < 2) $fatal(1, "tb_model: +draws=%0d, at least 2 are needed", draws);
    if ($value$plusargs("records=%s", records_file)) begin
      records = $fopen(records_file, "w");
      if (records == 0) $fatal(1, "tb_model: cannot write %s", records_file);
      $fwrite(records, "draw code trip_mv gain_27c_ohm gain_cold_ohm gain_hot_ohm\n");
    end
    load_spreads(spreads_file);

    // draw 0: the nominal model, no mismatch and no decision noise
    for (int draw = 0; draw <= draws; draw++) begin
      draw_deviations(draw == 0);
      set_model(trim_file, draw != 0);
      dut.seed = seed + draw;
      trim_search(code, trip, ok);
      // a part that the procedure fails (its trip outside VCM +- TRIP_SPAN_V, or its gain past
      // an end of the trim span) is counted, and its gain at the code it ended on still enters
      // the figures: the worst trimmed gain is that of every part, failed or not
      if (!ok) begin
        failures++;
        $display("draw %0d: the trim fails (trip outside VCM +- %0g V or gain past the span)",
                 draw, TRIP_SPAN_V);
      end
      read_gain(code, gain_trim);
      set_model(cold_file, 1'b0);
      read_gain(code, gain_cold);
      set_model(hot_file, 1'b0);
      read_gain(code, gain_hot);
      drift = $abs(gain_cold / gain_trim - 1.0) > $abs(gain_hot / gain_trim - 1.0)
            ? $abs(gain_cold / gain_trim - 1.0) : $abs(gain_hot / gain_trim - 1.0);
      if (drift > worst_drift) worst_drift = drift;
      if (records != 0)
        $fwrite(records, "%0d %0d %.4f %.3f %.3f %.3f\n", draw, code,
                (trip - dut.vcm) * 1.0e3, gain_trim, gain_cold, gain_hot);
      if (draw == 0) begin
        nominal_code = code;
        nominal_trip = trip;
        nominal_gain = gain_trim;
        nominal_cold = gain_cold;
        nominal_hot = gain_hot;
        set_model(read_file, 1'b0);
        read_gain(code, gain_read);
        read_zero(code, zero_read);
      end else begin
        deviation = $abs(gain_trim / TARGET_OHM - 1.0);
        if (deviation > worst_deviation) worst_deviation = deviation;
        if (gain_trim < gain_min) gain_min = gain_trim;
        if (gain_trim > gain_max) gain_max = gain_trim;
        if (code < code_min) code_min = code;
        if (code > code_max) code_max = code;
        gain_sum += gain_trim;
        gain_squares += gain_trim * gain_trim;
      end
    end
    if (records != 0) $fclose(records);

    $display("trim_failures = %0d", failures);
    begin
      $display("nominal_code = %0d", nominal_code);
      $display("nominal_trip_mv = %.9e", (nominal_trip - dut.vcm) * 1.0e3);
      $display("nominal_gain_ohm = %.9e", nominal_gain);
      $display("read_gain_ohm = %.9e", gain_read);
      $display("read_zero_v = %.9e", zero_read);
      $display("drift_cold_pct = %.9e", (nominal_cold / nominal_gain - 1.0) * 100.0);
      $display("drift_hot_pct = %.9e", (nominal_hot / nominal_gain - 1.0) * 100.0);
      $display("mc_draws = %0d", draws);
      $display("mc_gain_dev_pct = %.9e", worst_deviation * 100.0);
      $display("mc_gain_min_ohm = %.9e", gain_min);
      $display("mc_gain_max_ohm = %.9e", gain_max);
      $display("mc_gain_mean_ohm = %.9e", gain_sum / draws);
      spread = (gain_squares - gain_sum * gain_sum / draws) / (draws - 1);
      $display("mc_gain_sigma_ohm = %.9e", spread > 0.0 ? $sqrt(spread) : 0.0);
      $display("mc_code_min = %0d", code_min);
      $display("mc_code_max = %0d", code_max);
      $display("drift_pct = %.9e", worst_drift * 100.0);
    end
    $finish;
  end
endmodule
