// One frame and the production trim on the real-number model, for the model's benches. It is
// included inside a bench module that holds the model's pins as variables and the model as
// dut, before anything that uses its constants.

localparam real TARGET_OHM = 2.4e6;
localparam real I_TRIM_A = 200.0e-9;
localparam real I_READ_A = 100.0e-9;
localparam real STEP_V = 0.48;
localparam real TRIP_SPAN_V = 0.1;
localparam real TRIP_RESOLUTION_V = 0.5e-3;
// one step above the top code, 158.5 units over 157.5 (alcitrim/trim.py, TOP_STEP_SCALE)
localparam real TOP_STEP_SCALE = 157.5 / 158.5;

// one 100 us frame (architecture, section 2): COMP as read at STROBE's fall, and the
// reading (integrate sample minus reset sample)
task automatic frame(input logic strobing, output real reading, output logic decision);
  real reset_sample;
  rst = 1'b1;
  #49500 reset_sample = out;
  #500 rst = 1'b0;
  #38000 strobe = strobing;
  #1000 strobe = 1'b0;
  decision = comp;
  #10500 reading = out - reset_sample;
  #500;
endtask

function automatic logic decide_bit(input logic decision);
  if (decision !== 1'b0 && decision !== 1'b1) $fatal(1, "trim_search: COMP is %b", decision);
  return decision;
endfunction

// the production trim (alcitrim/trim.py): trip bisection at zero input, VREFC 0.48 V above
// it, 200 nA, SEARCH = 1, six frames from the MSB (COMP = 1 clears the bit), one frame more
// where that ends on code 0 or 63 (ok = 0 for a part outside the span), SEARCH = 0
task automatic trim_search(output integer code, output real trip, output logic ok);
  real  low, high, middle, reading;
  logic decision;
  ok = 1'b1;
  search = 1'b1;
  trim = 6'd31;
  i_in = 0.0;
  low = dut.vcm - TRIP_SPAN_V;
  high = dut.vcm + TRIP_SPAN_V;
  while (high - low > TRIP_RESOLUTION_V) begin
    middle = 0.5 * (low + high);
    vrefc = middle;
    frame(1'b1, reading, decision);
    if (decide_bit(decision)) low = middle;
    else high = middle;
  end
  trip = 0.5 * (low + high);
  // a search that ran into an edge of the window may have its trip outside it
  if (low == dut.vcm - TRIP_SPAN_V) begin
    vrefc = low;
    frame(1'b1, reading, decision);
    if (!decide_bit(decision)) ok = 1'b0;
  end
  if (high == dut.vcm + TRIP_SPAN_V) begin
    vrefc = high;
    frame(1'b1, reading, decision);
    if (decide_bit(decision)) ok = 1'b0;
  end
  vrefc = trip + STEP_V;
  i_in = I_TRIM_A;
  code = 0;
  for (int k = 5; k >= 0; k--) begin
    trim = 6'(code | (1 << k));
    frame(1'b1, reading, decision);
    if (!decide_bit(decision)) code = code | (1 << k);
  end
  if (code == 0 || code == 63) begin
    trim = 6'(code);
    vrefc = trip + STEP_V * (code == 0 ? 1.0 : TOP_STEP_SCALE);
    frame(1'b1, reading, decision);
    if (decide_bit(decision) == (code == 0)) ok = 1'b0;
  end
  trim = 6'(code);
  search = 1'b0;
endtask
