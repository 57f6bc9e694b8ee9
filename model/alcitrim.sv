// Real-number model of the alcitrim channel. In integrate OUT sits at VCM plus its offset
// plus R(code, SEARCH) x Cs/C1 x I, folding back above the integrator's floor; in reset at VCM
// plus its offset; each phase adds one noise draw, and OUT steps to its level rather than
// settling. The comparator decides OUT's noiseless level against VREFC plus its trip offset
// and a decision-noise draw at STROBE's rise.
`timescale 1ns / 1ps

module alcitrim_model (
    input  logic       rst,
    input  logic       strobe,
    input  logic [5:0] trim,
    input  logic       search,
    input  real        i_in,
    input  real        vrefc,
    output real        out,
    output logic       comp
);

  // ladder and capacitors
  real    vcm = 1.65;
  real    r_fixed_ohm = 0.9e6;
  real    r_seg_ohm [0:5] = '{9524.0, 19048.0, 38096.0, 76192.0, 152384.0, 304768.0};
  real    r_half_ohm = 4762.0;
  real    c_ratio = 2.0;
  real    cf_f = 1.0e-12;

  // offsets
  real    out_offset_reset_v = 0.0;
  real    out_offset_int_v = 0.0;

  // comparator
  real    cmp_offset_v = 0.0;
  real    cmp_noise_v = 0.0;
  real    t_decide_ns = 100.0;

  // integrator floor (design review DR7)
  real    i_floor_a = 230.0e-9;
  real    t_sample_ns = 49500.0;

  // noise (design review DR17)
  real    noise_int_v = 0.0;
  real    noise_reset_v = 0.0;
  real    in_rms_a = 0.0;
  integer seed = 1;

  real    noise_draw_v = 0.0;
  real    level_v;
  logic   decision = 1'b0;

  initial comp = 1'b0;

  function automatic real r_ohm(input logic [5:0] code, input logic search);
    r_ohm = r_fixed_ohm;
    for (int k = 0; k < 6; k++) if (code[k]) r_ohm += r_seg_ohm[k];
    if (!search) r_ohm += r_half_ohm;
  endfunction

  function automatic real gain_ohm(input logic [5:0] code, input logic search);
    gain_ohm = r_ohm(code, search) * c_ratio;
  endfunction

  // VREFC where COMP flips at zero input in integrate: what the trip bisection finds
  function automatic real trip_v();
    trip_v = vcm + out_offset_int_v - cmp_offset_v;
  endfunction

  // 10 kHz input-referred noise, A rms, as the noise bench gives it
  function automatic real noise_inband_a();
    noise_inband_a = in_rms_a;
  endfunction

  // rms of one reading (integrate sample minus reset sample), referred to the input
  function automatic real reading_noise_a(input logic [5:0] code, input logic search);
    reading_noise_a = $sqrt(noise_int_v ** 2 + noise_reset_v ** 2) / gain_ohm(code, search);
  endfunction

  // OUT minus VCM and offset at the integrate sample. Above i_floor_a V1 reaches its floor
  // before the sample, the ramp stops, and OUT decays to VCM through R x Cf from then on.
  function automatic real signal_v(input logic [5:0] code, input logic search, input real i);
    real gain, t_floor_s;
    gain = gain_ohm(code, search);
    if (i <= i_floor_a) return gain * i;
    t_floor_s = t_sample_ns * 1.0e-9 * i_floor_a / i;
    return gain * i * $exp(-(t_sample_ns * 1.0e-9 - t_floor_s) /
                           (r_ohm(code, search) * cf_f));
  endfunction

  // one draw of a unit normal (resolution 1e-6)
  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // noise held for the phase just entered, as one sample of the converter sees it
  always @(rst) noise_draw_v = (rst ? noise_reset_v : noise_int_v) * normal();

  // OUT's level (no noise): what the band-limited comparator preamplifier sees. Listing every
  // parameter lets a hierarchical assignment reach OUT at once, and the loop runs at time 0.
  always begin
    level_v = vcm + (rst ? out_offset_reset_v : out_offset_int_v + signal_v(trim, search, i_in));
    out = level_v + noise_draw_v;
    @(rst or trim or search or i_in or noise_draw_v or vcm or r_fixed_ohm or r_seg_ohm[0] or
      r_seg_ohm[1] or r_seg_ohm[2] or r_seg_ohm[3] or r_seg_ohm[4] or r_seg_ohm[5] or
      r_half_ohm or c_ratio or cf_f or out_offset_reset_v or out_offset_int_v or i_floor_a or
      t_sample_ns);
  end

  // comparator: decides at STROBE's rise, COMP follows t_decide_ns later and holds
  always @(posedge strobe) begin
    decision = level_v > vrefc + cmp_offset_v + cmp_noise_v * normal();
    comp <= #(t_decide_ns) decision;
  end

  `include "param_file.svh"

  // the block parameters of one corner and temperature (model/blocks.py writes them)
  task load(input string path);
    param_load(path);
  endtask

  function automatic logic param_apply(input string name, input real value);
    integer k;
    param_apply = 1'b1;
    k = param_index(name, "r_seg_ohm");
    if (k >= 0) r_seg_ohm[k] = value;
    else if (name == "vcm") vcm = value;
    else if (name == "r_fixed_ohm") r_fixed_ohm = value;
    else if (name == "r_half_ohm") r_half_ohm = value;
    else if (name == "c_ratio") c_ratio = value;
    else if (name == "cf_f") cf_f = value;
    else if (name == "out_offset_reset_v") out_offset_reset_v = value;
    else if (name == "out_offset_int_v") out_offset_int_v = value;
    else if (name == "cmp_offset_v") cmp_offset_v = value;
    else if (name == "cmp_noise_v") cmp_noise_v = value;
    else if (name == "t_decide_ns") t_decide_ns = value;
    else if (name == "i_floor_a") i_floor_a = value;
    else if (name == "t_sample_ns") t_sample_ns = value;
    else if (name == "noise_int_v") noise_int_v = value;
    else if (name == "noise_reset_v") noise_reset_v = value;
    else if (name == "in_rms_a") in_rms_a = value;
    else if (name == "seed") begin
      if (value != $rtoi(value))
        $fatal(1, "alcitrim_model: %s line %0d: seed %g is not an integer", param_path,
               param_line_number, value);
      seed = $rtoi(value);
    end else param_apply = 1'b0;
  endfunction

endmodule
