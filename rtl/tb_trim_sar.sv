// Self-checking bench of the trim controller around the channel's real-number model.
`timescale 1ns / 1ps

module tb_trim_sar;

  localparam real I_REF_A = 200.0e-9;
  localparam real ABOVE_TRIP_V = 0.48;
  localparam real TARGET_OHM = 2.4e6;
  localparam real R_FIXED_OHM = 0.9e6;
  localparam real UNIT_OHM = 9524.0;
  localparam real HALF_OHM = 4762.0;
  // ties closer than this are a rounding matter, not the controller's
  localparam real TIE_V = 1.0e-9;
  localparam int  REPORTS = 20;

  // frame and controller pins
  logic       rst = 1'b1, strobe = 1'b0;
  logic       rst_n = 1'b1, start = 1'b0, sel = 1'b1, search_pin = 1'b0;
  logic [5:0] trim_pin = 6'd0;
  logic [5:0] code, trim;
  logic       done, search, comp;
  real        i_in = 0.0, vrefc = 1.65, out;

  trim_sar dut (.strobe, .rst_n, .start, .comp, .sel, .trim_pin, .search_pin, .code, .done,
                .trim, .search);
  alcitrim_model channel (.rst, .strobe, .trim, .search, .i_in, .vrefc, .out, .comp);

  int checks = 0, failures = 0, searches = 0, neighbours = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORTS) $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // frame (architecture, section 2): RST 0..50 us, STROBE 88..89 us
  initial forever begin
    rst = 1'b1;
    #50000 rst = 1'b0;
    #38000 strobe = 1'b1;
    #1000 strobe = 1'b0;
    #11000;
  end

  // the ladder's code changes only at STROBE's fall (design review DR9)
  realtime last_fall = -1.0;
  bit      watch_ladder = 1'b0;
  always @(negedge strobe) last_fall = $realtime;
  always @(trim or search)
    if (watch_ladder)
      check($realtime == last_fall,
            $sformatf("ladder code changed to %b, SEARCH %b, off STROBE's fall", trim, search));

  // CODE is 0 while DONE is 0
  bit watch_code = 1'b0;
  always @(code or done) begin
    #0;
    if (watch_code)
      check(done === 1'b1 || (done === 1'b0 && code === 6'd0),
            $sformatf("CODE %b with DONE %b", code, done));
  end

  // decisions read: falls with SEARCH high on the controller's own ladder
  int decisions = 0;
  always @(negedge strobe) if (sel === 1'b1 && search === 1'b1) decisions++;

  // ---- expected code, from the model's own functions ----

  // OUT at 200 nA with SEARCH = 1, over the comparator's threshold
  function automatic real margin_v(input int c);
    return channel.vcm + channel.out_offset_int_v + channel.gain_ohm(c[5:0], 1'b1) * I_REF_A
           - (vrefc + channel.cmp_offset_v);
  endfunction

  // largest code whose OUT lies at or below the threshold
  function automatic int expected_code();
    expected_code = 0;
    for (int c = 0; c < 64; c++) if (margin_v(c) <= 0.0) expected_code = c;
  endfunction

  // A search ends on c only if it read COMP = 0 at c and COMP = 1 at c + 1; a decision can
  // go either way only within `band` of the threshold.
  function automatic bit possible(input int c, input real band);
    return (c == 0 || margin_v(c) <= band) && (c == 63 || margin_v(c + 1) > -band);
  endfunction

  function automatic bit monotonic();
    monotonic = 1'b1;
    for (int c = 0; c < 63; c++)
      if (channel.gain_ohm(c[5:0] + 6'd1, 1'b1) <= channel.gain_ohm(c[5:0], 1'b1))
        monotonic = 1'b0;
  endfunction

  // ---- draws (fixed seed) ----

  integer draw_seed = 20261220;

  function real gauss();
    gauss = $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  function real uniform(input real low, input real high);
    uniform = low + (high - low) * $dist_uniform(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  // ladder scaled as a resistor corner, each part with its own relative mismatch; the
  // capacitor ratio puts the 2.4 MOhm target at `position` codes of the scaled ladder
  task automatic set_channel(input real scale, input real position, input real sigma);
    channel.r_fixed_ohm = R_FIXED_OHM * scale * (1.0 + sigma * gauss());
    for (int k = 0; k < 6; k++)
      channel.r_seg_ohm[k] = UNIT_OHM * (2.0 ** k) * scale * (1.0 + sigma * gauss());
    channel.r_half_ohm = HALF_OHM * scale * (1.0 + 2.0 * sigma * gauss());
    channel.c_ratio = TARGET_OHM / (scale * (R_FIXED_OHM + position * UNIT_OHM));
  endtask

  task automatic set_offsets(input real vcm, input real reset_v, input real int_v,
                             input real cmp_v, input real noise_v);
    channel.vcm = vcm;
    channel.out_offset_reset_v = reset_v;
    channel.out_offset_int_v = int_v;
    channel.cmp_offset_v = cmp_v;
    channel.cmp_noise_v = noise_v;
  endtask

  // ---- one search with SEL = 1 ----

  // Called at a STROBE fall with the channel's parameters just set: the reference and VREFC
  // change there, START rises at 98 us, the search begins at the next fall and reads six
  // decisions. `known` >= 0 is the code that the set-up was built for.
  task automatic run_search(input string label, input int known);
    int    expected, first;
    real   band;
    logic [5:0] found;
    string tag;
    searches++;
    tag = $sformatf("%s (search %0d)", label, searches);
    vrefc = channel.vcm + channel.out_offset_int_v - channel.cmp_offset_v + ABOVE_TRIP_V;
    i_in = I_REF_A;
    expected = expected_code();
    band = channel.cmp_noise_v > 0.0 ? 4.0 * channel.cmp_noise_v : TIE_V;
    check(monotonic(), {tag, ": drawn ladder not monotonic"});
    if (known >= 0)
      check(expected == known, $sformatf("%s: expected code %0d from the model, set up for %0d",
                                         tag, expected, known));
    #9000 start = 1'b1;

    @(negedge strobe);
    #1 check(search === 1'b1 && trim === 6'b100000 && done === 1'b0 && code === 6'd0,
             $sformatf("%s: first trial %b SEARCH %b DONE %b CODE %b", tag, trim, search,
                       done, code));
    first = decisions;
    for (int k = 1; k < 6; k++) begin
      @(negedge strobe);
      #1 check(done === 1'b0 && search === 1'b1,
               $sformatf("%s: DONE %b SEARCH %b after decision %0d", tag, done, search, k));
    end
    @(negedge strobe);
    #1 check(decisions - first == 6,
             $sformatf("%s: %0d decisions read", tag, decisions - first));
    check(done === 1'b1 && search === 1'b0,
          $sformatf("%s: DONE %b SEARCH %b after six decisions", tag, done, search));
    check(trim === code, $sformatf("%s: ladder %b, CODE %b", tag, trim, code));
    check(possible(code, band),
          $sformatf("%s: CODE %0d, expected %0d (OUT - trip at %0d: %.3f mV, at %0d: %.3f mV)",
                    tag, code, expected, expected, margin_v(expected) * 1e3, expected + 1,
                    expected < 63 ? margin_v(expected + 1) * 1e3 : 0.0));
    if (channel.cmp_noise_v == 0.0)
      check(code === expected || (possible(code, TIE_V) && !possible(code, -TIE_V)),
            $sformatf("%s: CODE %0d, expected %0d without noise", tag, code, expected));
    else if (code !== expected) neighbours++;
    found = code;

    // DONE and CODE hold while START stays high
    @(negedge strobe);
    #1 check(done === 1'b1 && code === found && trim === found && search === 1'b0,
             $sformatf("%s: DONE %b CODE %b a frame later", tag, done, code));
    #8999 start = 1'b0;
    @(negedge strobe);
    #1 check(done === 1'b0 && code === 6'd0 && search === 1'b0,
             $sformatf("%s: DONE %b CODE %b SEARCH %b after START fell", tag, done, code,
                       search));
  endtask

  // SEL low from 87 to 90 us of the frame of decision `decision` (1..6) of a search
  task automatic run_aborted_search(input int decision, input int known);
    int falls;
    string tag;
    tag = $sformatf("SEL dropped across decision %0d", decision);
    @(negedge strobe);
    set_channel(1.0, known + 0.5, 0.0);
    set_offsets(1.65, 0.0, 0.0, 0.0, 0.0);
    vrefc = 1.65 + ABOVE_TRIP_V;
    i_in = I_REF_A;
    check(expected_code() == known,
          $sformatf("%s: expected code %0d from the model, set up for %0d", tag,
                    expected_code(), known));
    #9000 start = 1'b1;
    // the fall that begins the search, then the decisions before the dropped one
    repeat (decision) @(negedge strobe);
    #98000 sel = 1'b0;
    #3000 sel = 1'b1;
    #1 check(done === 1'b0 && code === 6'd0 && search === 1'b0 && trim === 6'd0,
             $sformatf("%s: DONE %b CODE %b SEARCH %b ladder %b after SEL returned", tag, done,
                       code, search, trim));
    falls = 0;
    while (done !== 1'b1 && falls < 14) begin
      @(negedge strobe);
      #1 falls++;
    end
    check(falls == 7, $sformatf("%s: DONE %0d falls after SEL returned, expected 7", tag,
                                falls));
    check(done === 1'b1 && code === 6'(known),
          $sformatf("%s: DONE %b CODE %0d, expected %0d", tag, done, code, known));
    #8998 start = 1'b0;
    @(negedge strobe);
    #1 check(done === 1'b0, $sformatf("%s: DONE %b after START fell", tag, done));
  endtask

  // ---- the run ----

  initial begin
    $timeformat(-6, 3, " us", 12);
    channel.seed = 7;

    // Icarus misses an asynchronous reset that is low at time 0
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge strobe);
    #1 check(done === 1'b0 && code === 6'd0 && search === 1'b0 && trim === 6'd0,
             "outputs after reset");
    watch_ladder = 1'b1;
    watch_code = 1'b1;

    // whole span and past both ends, at three ladder scales, targets midway between codes
    for (int s = 0; s < 3; s++)
      for (int k = -3; k <= 66; k++) begin
        @(negedge strobe);
        set_channel(0.9 + 0.1 * s, k + 0.5, 0.0);
        set_offsets(1.65, 0.0, 0.0, 0.0, 0.0);
        run_search($sformatf("scale %.1f, target at code %0d.5", 0.9 + 0.1 * s, k),
                   k < 0 ? 0 : (k > 63 ? 63 : k));
      end

    // mismatch: ladder parts, offsets and VCM drawn, targets anywhere across the span
    for (int n = 0; n < 100; n++) begin
      @(negedge strobe);
      set_channel(uniform(0.88, 1.12), uniform(-3.0, 67.0), 0.005);
      set_offsets(uniform(1.60, 1.70), 5e-3 * gauss(), 5e-3 * gauss(), 5e-3 * gauss(), 0.0);
      run_search($sformatf("mismatch draw %0d", n), -1);
    end

    // decision noise: 0.221 mV rms (the preamplifier's) and 0.5 mV
    for (int n = 0; n < 60; n++) begin
      @(negedge strobe);
      set_channel(uniform(0.88, 1.12), uniform(-3.0, 67.0), 0.005);
      set_offsets(uniform(1.60, 1.70), 5e-3 * gauss(), 5e-3 * gauss(), 5e-3 * gauss(),
                  n < 30 ? 0.221e-3 : 0.5e-3);
      run_search($sformatf("noisy draw %0d", n), -1);
    end

    // SEL = 0 passes the pins through and holds the controller clear: no search, no DONE
    @(negedge strobe);
    watch_ladder = 1'b0;
    sel = 1'b0;
    for (int v = 0; v < 128; v++) begin
      {search_pin, trim_pin} = v[6:0];
      #10 check(trim === trim_pin && search === search_pin,
                $sformatf("SEL 0: ladder %b SEARCH %b, pins %b %b", trim, search, trim_pin,
                          search_pin));
    end
    set_channel(1.0, 31.5, 0.0);
    set_offsets(1.65, 0.0, 0.0, 0.0, 0.0);
    vrefc = 1.65 + ABOVE_TRIP_V;
    i_in = I_REF_A;
    {search_pin, trim_pin} = {1'b1, 6'd0};
    #9000 start = 1'b1;
    for (int k = 0; k <= 8; k++) begin
      @(negedge strobe);
      #1 check(trim === trim_pin && search === search_pin && done === 1'b0 && code === 6'd0,
               $sformatf("SEL 0, fall %0d after START: ladder %b SEARCH %b DONE %b CODE %b", k,
                         trim, search, done, code));
    end
    #8998 start = 1'b0;
    @(negedge strobe);
    sel = 1'b1;

    // SEL dropped across each decision of a search in turn: the search ends there, START
    // (still high) begins a new one, and DONE comes only with that search's code
    for (int k = 1; k <= 6; k++) run_aborted_search(k, 40);
    sel = 1'b1;
    #1 watch_ladder = 1'b1;

    // reset in the middle of a search, then a search again
    @(negedge strobe);
    set_channel(1.0, 40.5, 0.0);
    set_offsets(1.65, 0.0, 0.0, 0.0, 0.0);
    vrefc = 1.65 + ABOVE_TRIP_V;
    #9000 start = 1'b1;
    repeat (4) @(negedge strobe);
    #6000 watch_ladder = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;
    #1 check(done === 1'b0 && code === 6'd0 && search === 1'b0 && trim === 6'd0,
             $sformatf("reset in a search: DONE %b CODE %b SEARCH %b ladder %b", done, code,
                       search, trim));
    #1000 rst_n = 1'b1;
    #1 watch_ladder = 1'b1;
    @(negedge strobe);
    run_search("after a reset in a search", 40);

    $display("searches = %0d", searches);
    $display("neighbour_codes = %0d", neighbours);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
