// Real-number model of the bertap core, with its figures read from a parameter file at time 0.
`timescale 1ps/1fs

module bertap_model #(
  parameter string PARAMS = "bertap_model.params"
) (
  input  wire EN,
  input  wire RST,
  output wire CLK0,
  output wire CLK1,
  output wire CLK2,
  output wire CLK3,
  output wire CLK4,
  output wire CLK5,
  output wire CLK6,
  output wire CLK7,
  output wire CLK8,
  output wire CLK9,
  output wire CLK10,
  output wire CLK11,
  output wire CLK12,
  output wire CLK13,
  output wire CLK14,
  output wire CLK15,
  output wire TST0,
  output wire TST1,
  output wire TST2,
  output wire TST3,
  output wire TST4,
  output wire TST5,
  output wire TST6,
  output wire TST7,
  output wire TST8,
  output wire TST9,
  output wire TST10,
  output wire TST11,
  output wire TST12,
  output wire TST13,
  output wire TST14,
  output wire TST15
);

  localparam real PS_PER_S = 1e12;     // delays are written in seconds, the time unit is 1 ps
  localparam int MAX_POINTS = 32;
  localparam int MAX_ENTRIES = 128;
  localparam int TAPS = 16;
  localparam int COLD_COUNT = 4;       // REF edges counted before arming after RST
  localparam int WAKE_COUNT = 1;       // REF edges counted before arming after a wake
  localparam real BOOST_END = 0.12;    // DN lead, as a share of the period, that ends the boost

  function automatic real now();
    return $realtime / PS_PER_S;
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // PARAMETERS
  real vdd, t_nand_rise, t_nand_fall, t_inv_rise, t_inv_fall, t_isobuf, t_tap, t_reset;
  real i_up, i_dn, i_boost, c_ctrl, i_leak;
  int line_points;
  real line_vctrl [0:MAX_POINTS-1];
  real line_stage [0:MAX_POINTS-1];
  real stage_offset [0:TAPS-1];        // S1..S16, the stages behind spacings 0..15
  real ring_period;
  logic loaded = 1'b0;

  string path;
  string entry_name [0:MAX_ENTRIES-1];
  real entry_value [0:MAX_ENTRIES-1];
  bit entry_used [0:MAX_ENTRIES-1];
  int entries = 0;

  function automatic int find(input string name);
    for (int i = 0; i < entries; i++)
      if (entry_name[i] == name) return i;
    return -1;
  endfunction

  function automatic real required(input string name);
    int i;
    i = find(name);
    if (i < 0) $fatal(1, "bertap_model: %s has no %s", path, name);
    entry_used[i] = 1'b1;
    return entry_value[i];
  endfunction

  function automatic real optional(input string name, input real fallback);
    int i;
    i = find(name);
    if (i < 0) return fallback;
    entry_used[i] = 1'b1;
    return entry_value[i];
  endfunction

  // Parameters cannot take a run-time value, so a +params=PATH plusarg stands in for PARAMS.
  task automatic read_entries();
    int file, line_number, count;
    string line, name;
    real value;

    if (!$value$plusargs("params=%s", path)) path = PARAMS;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bertap_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count < 1 || name == "" || name[0] == "#") continue;
      if (count != 2) $fatal(1, "bertap_model: %s line %0d is not a name and a value", path, line_number);
      if (find(name) >= 0) $fatal(1, "bertap_model: %s gives %s twice", path, name);
      if (entries == MAX_ENTRIES) $fatal(1, "bertap_model: %s has more than %0d entries", path, MAX_ENTRIES);
      entry_name[entries] = name;
      entry_value[entries] = value;
      entry_used[entries] = 1'b0;
      entries++;
    end
    $fclose(file);
  endtask

  initial begin : load
    real points;

    read_entries();

    vdd = required("vdd");
    t_nand_rise = required("t_nand_rise");
    t_nand_fall = required("t_nand_fall");
    t_inv_rise = required("t_inv_rise");
    t_inv_fall = required("t_inv_fall");
    t_isobuf = required("t_isobuf");
    t_tap = required("t_tap");
    t_reset = required("t_reset");
    i_up = required("i_up");
    i_dn = required("i_dn");
    i_boost = required("i_boost");
    c_ctrl = required("c_ctrl");
    i_leak = required("i_leak");
    if (c_ctrl <= 0.0) $fatal(1, "bertap_model: c_ctrl in %s must be positive", path);

    // Line table
    points = required("line_points");
    line_points = $rtoi(points);
    if (points != line_points || line_points < 2 || line_points > MAX_POINTS)
      $fatal(1, "bertap_model: line_points in %s is %g, not a whole number from 2 to %0d", path, points, MAX_POINTS);
    for (int i = 0; i < line_points; i++) begin
      line_vctrl[i] = required($sformatf("line_vctrl_%0d", i));
      line_stage[i] = required($sformatf("line_stage_%0d", i));
      if (line_stage[i] <= 0.0)
        $fatal(1, "bertap_model: line_stage_%0d in %s is not a positive delay", i, path);
      if (i > 0 && line_vctrl[i] <= line_vctrl[i - 1])
        $fatal(1, "bertap_model: line_vctrl_%0d in %s does not rise above line_vctrl_%0d", i, path, i - 1);
      if (i > 0 && line_stage[i] > line_stage[i - 1])
        $fatal(1, "bertap_model: line_stage_%0d in %s is longer than line_stage_%0d, the delay must fall with VCTRL", i, path, i - 1);
    end

    for (int k = 0; k < TAPS; k++)
      stage_offset[k] = optional($sformatf("stage_offset_%0d", k), 0.0);

    for (int i = 0; i < entries; i++)
      if (!entry_used[i]) $warning("bertap_model: %s in %s is not a model parameter", entry_name[i], path);

    ring_period = (t_nand_rise + t_nand_fall) + 14 * (t_inv_rise + t_inv_fall);
    loaded = 1'b1;
  end

  // RING
  // The ring is the gating NAND's output taken inverted, which is the line's sense: it rests low
  // while gated and its first edge after EN rises is a rising one.
  logic ring = 1'b0;
  logic ring_return = 1'b1;            // last inverter, back into the NAND
  logic ring_next;
  real ring_due = 0.0;                 // time of the last NAND edge scheduled

  // Fourteen inverters, seven rising and seven falling on either edge
  always @(ring)
    ring_return <= #(7 * (t_inv_rise + t_inv_fall) * PS_PER_S) !ring;

  // No NAND edge is scheduled before the one ahead of it, so an EN fall just behind a slower
  // rising edge still leaves the ring low.
  always @(EN, ring_return, loaded)
    if (loaded) begin
      ring_next = EN === 1'b1 && ring_return;
      if (now() + (ring_next ? t_nand_fall : t_nand_rise) > ring_due)
        ring_due = now() + (ring_next ? t_nand_fall : t_nand_rise);
      ring <= #((ring_due - now()) * PS_PER_S) ring_next;
    end

  // CONTROL NODE
  real vctrl = 0.0;

  function automatic real stage_delay_at(input real control);
    if (control <= line_vctrl[0]) return line_stage[0];
    for (int i = 1; i < line_points; i++)
      if (control <= line_vctrl[i])
        return line_stage[i - 1] + (line_stage[i] - line_stage[i - 1])
               * (control - line_vctrl[i - 1]) / (line_vctrl[i] - line_vctrl[i - 1]);
    return line_stage[line_points - 1];
  endfunction

  task automatic add_charge(input real charge);
    if (RST !== 1'b1) vctrl = clamp(vctrl + charge / c_ctrl, 0.0, vdd);
  endtask

  // DELAY LINE
  logic line_in = 1'b0;
  logic [0:TAPS] stage_out = '0;       // S0..S16; S17 only loads S16
  logic [0:TAPS] tap_out = '0;

  function automatic real stage_delay(input int k);
    return stage_delay_at(vctrl) + (k >= 1 && k <= TAPS ? stage_offset[k - 1] : 0.0);
  endfunction

  always @(ring)
    line_in <= #(t_isobuf * PS_PER_S) ring;

  always @(line_in)
    stage_out[0] <= #(stage_delay(0) * PS_PER_S) line_in;

  for (genvar k = 1; k <= TAPS; k++) begin : stages
    always @(stage_out[k - 1])
      stage_out[k] <= #(stage_delay(k) * PS_PER_S) stage_out[k - 1];
  end

  for (genvar k = 0; k <= TAPS; k++) begin : taps
    always @(stage_out[k])
      tap_out[k] <= #(t_tap * PS_PER_S) stage_out[k];
  end

  logic ref_o, mid_o, fb_o;
  assign ref_o = tap_out[0];
  assign mid_o = tap_out[8];
  assign fb_o = tap_out[16];

  // PHASE DETECTOR AND PUMP
  logic armed = 1'b0;
  logic cold = 1'b0;                   // set by RST, cleared when the boost ends
  logic up = 1'b0;
  logic dn = 1'b0;
  real lead_from = 0.0;                // first edge of the comparison in flight
  real reset_until = 0.0;              // end of the reset pulse, when both flops are held

  task automatic pump(input real up_lead, input real dn_lead);
    real up_time, dn_time, charge;

    up_time = up_lead + t_reset;
    dn_time = dn_lead + t_reset;
    charge = i_up * up_time - i_dn * dn_time;

    // The boost is a sink that follows DN. BOOST falls as UP rises, so the comparison that ends
    // it sinks the boost current over its DN lead alone.
    if (cold) begin
      if (dn_lead < BOOST_END * ring_period) begin
        charge = charge - i_boost * dn_lead;
        cold = 1'b0;
      end else
        charge = charge - i_boost * dn_time;
    end

    add_charge(charge);
  endtask

  task automatic compare_edge(input logic from_ref);
    real lead;

    if (!armed || now() < reset_until) return;

    if (!up && !dn) begin
      up = from_ref;
      dn = !from_ref;
      lead_from = now();
    end else if ((up && !from_ref) || (dn && from_ref)) begin
      lead = now() - lead_from;
      pump(up ? lead : 0.0, dn ? lead : 0.0);
      up = 1'b0;
      dn = 1'b0;
      reset_until = now() + t_reset;
    end
  endtask

  always @(posedge ref_o) compare_edge(1'b1);
  always @(posedge fb_o) compare_edge(1'b0);

  // LOCK CONTROL
  logic running = 1'b0;                // EN high and RST low, as the lock control last saw them
  logic gated = 1'b0;
  logic count_done = 1'b0;
  int ref_count = 0;
  real gated_at = 0.0;

  // The model disarms when EN falls and keeps the charge of a pulse in flight. The transistors
  // clear the count there and take ARM low on the next MID edge, half a period clear of any
  // comparison; the model leaves out that wait and the ring's last periods after EN.
  task automatic disarm();
    if (up) add_charge(i_up * (now() - lead_from));
    if (dn) add_charge(-(i_dn + (cold ? i_boost : 0.0)) * (now() - lead_from));
    armed = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    count_done = 1'b0;
    ref_count = 0;
  endtask

  always @(EN, RST, loaded)
    if (loaded) begin
      if (RST === 1'b1) begin
        disarm();
        cold = 1'b1;
        vctrl = vdd;
        running = 1'b0;
        gated = 1'b0;
      end else if (EN === 1'b1 && !running) begin
        if (gated) vctrl = clamp(vctrl - i_leak / c_ctrl * (now() - gated_at), 0.0, vdd);
        running = 1'b1;
        gated = 1'b0;
      end else if (EN !== 1'b1 && !gated) begin
        disarm();
        running = 1'b0;
        gated = 1'b1;
        gated_at = now();
      end
    end

  always @(posedge ref_o)
    if (running && !armed && !count_done) begin
      ref_count++;
      count_done = ref_count >= (cold ? COLD_COUNT : WAKE_COUNT);
    end

  always @(posedge mid_o)
    if (running && count_done && !armed) begin
      armed = 1'b1;
      reset_until = 0.0;
    end

  // OUTPUTS
  wire [0:TAPS-1] clock = tap_out[0:TAPS-1] & {TAPS{EN}};

  assign CLK0 = clock[0];
  assign CLK1 = clock[1];
  assign CLK2 = clock[2];
  assign CLK3 = clock[3];
  assign CLK4 = clock[4];
  assign CLK5 = clock[5];
  assign CLK6 = clock[6];
  assign CLK7 = clock[7];
  assign CLK8 = clock[8];
  assign CLK9 = clock[9];
  assign CLK10 = clock[10];
  assign CLK11 = clock[11];
  assign CLK12 = clock[12];
  assign CLK13 = clock[13];
  assign CLK14 = clock[14];
  assign CLK15 = clock[15];

  assign TST0 = clock[0];
  assign TST1 = clock[1];
  assign TST2 = clock[2];
  assign TST3 = clock[3];
  assign TST4 = clock[4];
  assign TST5 = clock[5];
  assign TST6 = clock[6];
  assign TST7 = clock[7];
  assign TST8 = clock[8];
  assign TST9 = clock[9];
  assign TST10 = clock[10];
  assign TST11 = clock[11];
  assign TST12 = clock[12];
  assign TST13 = clock[13];
  assign TST14 = clock[14];
  assign TST15 = clock[15];

endmodule
