// Long records on the model at one corner: trim over every code, noise, linearity.
`timescale 1ns / 1ps

module tb_records;
  localparam integer NOISE_FRAMES = 16384;
  localparam integer LOG_POINTS = 81;
  localparam integer FLOOR_POINTS = 41;

  logic       rst = 1'b1, strobe = 1'b0, search = 1'b1;
  logic [5:0] trim = 6'd31;
  real        i_in = 0.0, vrefc = 1.65;
  real        out;
  logic       comp;

  alcitrim_model dut (.*);

  string  params, prefix;
  integer code, seed = 1, fd;
  real    noise_int, noise_reset, cmp_noise, c_ratio;

  `include "trim_search.svh"

  task automatic read_at(input integer at_code, input real current, output real reading);
    logic decision;
    trim = 6'(at_code);
    search = 1'b0;
    i_in = current;
    frame(1'b0, reading, decision);
  endtask

  // trim over every code: Cs/C1 scaled so that 2.4 MOhm lies a fraction 0.02, 0.5 or 0.98 of
  // the way from the SEARCH = 1 gain of code n to that of n + 1 (one unit past the top for
  // n = 63); and once above code 0's gain and once under code 63's, past the span's ends.
  // The search should end on n and the trimmed gain lie within half a step of 2.4 MOhm.
  task automatic codes_record();
    real    fractions [0:2] = '{0.02, 0.5, 0.98};
    real    low, high, gain, error, trip;
    integer found, misses = 0, neighbours = 0;
    logic   ok, miss;
    fd = $fopen({prefix, "_codes.txt"}, "w");
    $fwrite(fd, "expected fraction found gain_ohm error_pct miss\n");
    for (int n = -1; n <= 64; n++) begin
      for (int f = 0; f < ((n < 0 || n > 63) ? 1 : 3); f++) begin
        if (n < 0) dut.c_ratio = TARGET_OHM / (0.99 * dut.r_ohm(6'd0, 1'b1));
        else if (n > 63) dut.c_ratio = TARGET_OHM / (1.01 * dut.r_ohm(6'd63, 1'b1));
        else begin
          low = dut.r_ohm(6'(n), 1'b1);
          high = n < 63 ? dut.r_ohm(6'(n + 1), 1'b1) : low + dut.r_seg_ohm[0];
          dut.c_ratio = TARGET_OHM / (low + fractions[f] * (high - low));
        end
        trim_search(found, trip, ok);
        read_at(found, I_READ_A, gain);
        gain = gain / I_READ_A;
        error = gain / TARGET_OHM - 1.0;
        miss = !ok || $abs(error) > 0.02;
        if (miss) misses++;
        if (!miss && n >= 0 && n <= 63 && found != n) neighbours++;
        $fwrite(fd, "%0d %.2f %0d %.3f %.4f %0d\n", n, (n < 0 || n > 63) ? 0.0 : fractions[f],
                found, gain, error * 100.0, miss);
      end
    end
    $fclose(fd);
    dut.c_ratio = c_ratio;
    $display("code_searches = %0d", 64 * 3 + 2);
    $display("code_misses = %0d", misses);
    $display("code_neighbours = %0d", neighbours);
  endtask

  // one reading's noise at 100 nA, and the mean of 16 and 256 readings
  task automatic noise_record();
    real reading, sum = 0.0, squares = 0.0, block16 = 0.0, block256 = 0.0;
    real squares16 = 0.0, squares256 = 0.0, mean;
    dut.noise_int_v = noise_int;
    dut.noise_reset_v = noise_reset;
    for (int k = 0; k < NOISE_FRAMES; k++) begin
      read_at(code, I_READ_A, reading);
      sum += reading;
      squares += reading * reading;
      block16 += reading;
      block256 += reading;
      if (k % 16 == 15) begin
        squares16 += (block16 / 16.0) * (block16 / 16.0);
        block16 = 0.0;
      end
      if (k % 256 == 255) begin
        squares256 += (block256 / 256.0) * (block256 / 256.0);
        block256 = 0.0;
      end
    end
    mean = sum / NOISE_FRAMES;
    $display("noise_frames = %0d", NOISE_FRAMES);
    $display("noise_mean_gain_ohm = %.9e", mean / I_READ_A);
    $display("noise_rms_a = %.9e",
             $sqrt(squares / NOISE_FRAMES - mean * mean) / dut.gain_ohm(6'(code), 1'b0));
    $display("noise_rms16_a = %.9e",
             $sqrt(squares16 / (NOISE_FRAMES / 16) - mean * mean) / dut.gain_ohm(6'(code), 1'b0));
    $display("noise_rms256_a = %.9e",
             $sqrt(squares256 / (NOISE_FRAMES / 256) - mean * mean)
             / dut.gain_ohm(6'(code), 1'b0));
    $display("noise_expected_a = %.9e", dut.reading_noise_a(6'(code), 1'b0));
    dut.noise_int_v = 0.0;
    dut.noise_reset_v = 0.0;
  endtask

  // readings at the trimmed code from 10 pA to 1 uA, sixteen points a decade, and every
  // 5 nA from 150 to 350 nA around the integrator's floor
  task automatic linearity_record();
    real current, reading;
    fd = $fopen({prefix, "_linearity.txt"}, "w");
    $fwrite(fd, "current_a reading_v\n");
    for (int k = 0; k < LOG_POINTS + FLOOR_POINTS; k++) begin
      current = k < LOG_POINTS ? 10.0e-12 * 10.0 ** (k / 16.0)
              : 150.0e-9 + (k - LOG_POINTS) * 5.0e-9;
      read_at(code, current, reading);
      $fwrite(fd, "%.12e %.12e\n", current, reading);
    end
    $fclose(fd);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params) || !$value$plusargs("out=%s", prefix) ||
        !$value$plusargs("code=%d", code))
      $fatal(1, "tb_records: +params= +out= +code= are all needed");
    void'($value$plusargs("seed=%d", seed));
    dut.load(params);
    dut.seed = seed;
    noise_int = dut.noise_int_v;
    noise_reset = dut.noise_reset_v;
    cmp_noise = dut.cmp_noise_v;
    c_ratio = dut.c_ratio;
    dut.noise_int_v = 0.0;
    dut.noise_reset_v = 0.0;
    codes_record();
    noise_record();
    linearity_record();
    $finish;
  end
endmodule
