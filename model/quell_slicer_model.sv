// Real-number model of the quell slicer with its own trim controller.

`timescale 1ns / 1ps

module quell_slicer_model #(
  // REFERENCE BRANCHES, per ampere of iref
  parameter real REFERENCE_GAIN = 1.0,      // Mr1 into ref
  parameter real COPY_GAIN      = 1.0,      // Mr2 into in while cal is high

  // COMPARATOR
  parameter real MIRROR_ERROR = 0.0,        // reference mirror gain over input mirror gain, less one
  parameter real LATCH_OFFSET = 0.0,        // A, at the input port with the bias settled
  parameter real INPUT_LEAK   = 0.0,        // A, input port current less the delivered iin

  // TRIM DAC CELLS, per ampere of iref
  parameter real REF_BIT0 = 1.0 / 250.0,   // sign 0, sinking from ref
  parameter real REF_BIT1 = 2.0 / 250.0,
  parameter real REF_BIT2 = 4.0 / 250.0,
  parameter real REF_BIT3 = 8.0 / 250.0,
  parameter real REF_BIT4 = 16.0 / 250.0,
  parameter real REF_BIT5 = 32.0 / 250.0,
  parameter real REF_HALF = 0.5 / 250.0,
  parameter real IN_BIT0  = 1.0 / 250.0,   // sign 1, sinking from in
  parameter real IN_BIT1  = 2.0 / 250.0,
  parameter real IN_BIT2  = 4.0 / 250.0,
  parameter real IN_BIT3  = 8.0 / 250.0,
  parameter real IN_BIT4  = 16.0 / 250.0,
  parameter real IN_BIT5  = 32.0 / 250.0,
  parameter real IN_HALF  = 0.5 / 250.0,

  // DYNAMICS
  // Defaults here, under REFERENCE BIAS and under SUPPLY are the model
  // bench's means at tt.
  parameter real NODE_TAU         = 144e-9, // s, diode nodes
  parameter real DIODE_CHARGE     = 20e-15, // C, n Vt C of the input diode with cal high
  parameter real DECIDE_DELAY     = 87e-9,  // s, start rising to out at 1 nA
  parameter real REGENERATION_TAU = 11.5e-9, // s, per neper of overdrive

  // REFERENCE BIAS
  // The gate line of Md is charged by iref itself, so a step of iref from
  // nothing reaches the mirrors only after a dead time.
  parameter real BIAS_DEAD_CHARGE = 14.0e-12, // C, delivered before the mirrors conduct
  parameter real BIAS_CHARGE      = 3.6e-12,  // C, settling time constant times iref

  // NO BIAS
  // Decision with no current at either port, at code +0 and code -0
  parameter int ZERO_DECISION_SIGN0 = 0,
  parameter int ZERO_DECISION_SIGN1 = 1,

  // SUPPLY
  parameter real STATIC_GAIN        = 2.85,    // static supply current less iin, per ampere of iref
  parameter real DECISION_CHARGE    = 3.2e-12, // C drawn by one comparison
  parameter real CONTROLLER_CURRENT = 0.30e-6, // A at 400 kHz, after done

  // NOISE
  parameter real NOISE = 0.0,               // A rms at the input, per comparison
  parameter int  SEED  = 1,

  parameter int VOTES = 7
) (
  input  real        iin,    // A sunk by the detector
  input  real        iref,   // A sourced into the reference pin
  input  logic       start,
  input  logic       rst_n,
  output logic       out,
  output logic       done,
  output logic [6:0] trim,
  output real        idd     // A from vdd
);

  localparam real OVERDRIVE_UNIT = 1e-9;

  logic cal;
  logic half;
  logic dec = 1'b0;

  // CONTROLLER
  quell_sar #(.VOTES(VOTES)) controller (
    .clk   (start),
    .rst_n (rst_n),
    .dec   (dec),
    .cal   (cal),
    .trim  (trim),
    .half  (half),
    .done  (done)
  );

  assign out = dec;

  // TRIM DAC
  function automatic real ref_cells(input logic [6:0] code, input logic half_on);
    real gain;
    gain = REF_BIT0 * code[0] + REF_BIT1 * code[1] + REF_BIT2 * code[2]
         + REF_BIT3 * code[3] + REF_BIT4 * code[4] + REF_BIT5 * code[5]
         + REF_HALF * half_on;
    return code[6] ? 0.0 : gain;
  endfunction

  function automatic real in_cells(input logic [6:0] code, input logic half_on);
    real gain;
    gain = IN_BIT0 * code[0] + IN_BIT1 * code[1] + IN_BIT2 * code[2]
         + IN_BIT3 * code[3] + IN_BIT4 * code[4] + IN_BIT5 * code[5]
         + IN_HALF * half_on;
    return code[6] ? gain : 0.0;
  endfunction

  // REFERENCE BIAS
  // The mirrors carry bias, not iref. From nothing, iref first charges the
  // gate line with BIAS_DEAD_CHARGE while the mirrors stay off, and bias then
  // settles on iref with the time constant BIAS_CHARGE / iref. A charged line
  // is taken to keep its charge when iref falls, so a later rise of iref
  // meets no dead time.
  real     bias = 0.0;
  real     bias_start = 0.0;
  real     line_start = 0.0;  // C on the gate line, up to BIAS_DEAD_CHARGE
  real     bias_input = 0.0;
  realtime bias_since = 0.0;

  function automatic real bias_at(input realtime now);
    real elapsed;
    real dead;
    real rate;
    elapsed = (now - bias_since) * 1.0e-9;
    if (line_start < BIAS_DEAD_CHARGE) begin
      if (bias_input <= 0.0) return 0.0;
      dead = (BIAS_DEAD_CHARGE - line_start) / bias_input;
      if (elapsed <= dead) return 0.0;
      return bias_input * (1.0 - $exp(-(elapsed - dead) * bias_input / BIAS_CHARGE));
    end
    rate = (bias_input > bias_start ? bias_input : bias_start) / BIAS_CHARGE;
    return bias_input + (bias_start - bias_input) * $exp(-elapsed * rate);
  endfunction

  function automatic real line_at(input realtime now);
    real line;
    if (line_start >= BIAS_DEAD_CHARGE) return BIAS_DEAD_CHARGE;
    line = line_start + bias_input * (now - bias_since) * 1.0e-9;
    return line < BIAS_DEAD_CHARGE ? line : BIAS_DEAD_CHARGE;
  endfunction

  function automatic real bias_fraction();
    real fraction;
    if (bias_input <= 0.0) return 0.0;
    fraction = bias / bias_input;
    return fraction < 1.0 ? fraction : 1.0;
  endfunction

  // PORT CURRENTS
  // The changeover puts Mr2 on the input port while cal is high and the
  // detector there otherwise.
  function automatic real in_port(input real bias_now);
    return (cal ? COPY_GAIN * bias_now : iin + INPUT_LEAK) + in_cells(trim, half) * bias_now;
  endfunction

  function automatic real ref_port(input real bias_now);
    return REFERENCE_GAIN * bias_now + ref_cells(trim, half) * bias_now;
  endfunction

  // DIODE-NODE SETTLING
  // Each node follows its port current with one time constant. The state is
  // brought up to date whenever a target moves and at every comparison.
  // A falling current is slower in weak inversion, because the diode alone
  // recharges its gate and its gm falls with its current. There the current
  // follows 1/I(t) = 1/I + (1/I(t0) - 1/I) exp(-I (t - t0) / DIODE_CHARGE),
  // or 1/I(t0) + (t - t0) / DIODE_CHARGE toward zero, and the slower of the
  // two laws is taken. A port that carried iin before cal rose with no bias
  // keeps nanoamperes for tens of microseconds this way.
  real     in_seen = 0.0;
  real     ref_seen = 0.0;
  real     in_goal = 0.0;
  real     ref_goal = 0.0;
  realtime updated = 0.0;
  bit      settled_once = 1'b0;

  function automatic real settle(input real goal, input real seen, input realtime since);
    real elapsed;
    real linear;
    real floor;
    real inverse;
    elapsed = ($realtime - since) * 1.0e-9;
    linear = goal + (seen - goal) * $exp(-elapsed / NODE_TAU);
    if (seen <= goal || seen <= 0.0 || DIODE_CHARGE <= 0.0) return linear;
    floor = goal > 0.0 ? goal : 0.0;
    if (floor > 0.0)
      inverse = 1.0 / floor + (1.0 / seen - 1.0 / floor) * $exp(-floor * elapsed / DIODE_CHARGE);
    else
      inverse = 1.0 / seen + elapsed / DIODE_CHARGE;
    return linear > 1.0 / inverse ? linear : 1.0 / inverse;
  endfunction

  bit bias_moving = 1'b0;

  task automatic follow();
    real in_target;
    real ref_target;
    bias = bias_at($realtime);
    bias_moving = (bias_input > 0.0 && line_at($realtime) < BIAS_DEAD_CHARGE)
                  || (bias > bias_input ? bias - bias_input : bias_input - bias) > 1.0e-12;
    in_target = in_port(bias);
    ref_target = ref_port(bias);

    // The nodes start settled at the first targets.
    if (settled_once) begin
      in_seen  = settle(in_goal, in_seen, updated);
      ref_seen = settle(ref_goal, ref_seen, updated);
    end else begin
      in_seen      = in_target;
      ref_seen     = ref_target;
      settled_once = 1'b1;
    end
    in_goal  = in_target;
    ref_goal = ref_target;
    updated  = $realtime;
  endtask

  // A model that starts with iref present starts settled.
  initial begin
    bias_input = iref > 0.0 ? iref : 0.0;
    bias_start = bias_input;
    line_start = iref > 0.0 ? BIAS_DEAD_CHARGE : 0.0;
    follow();
  end

  always @(iref) begin
    bias_start = bias_at($realtime);
    line_start = line_at($realtime);
    bias_input = iref > 0.0 ? iref : 0.0;
    bias_since = $realtime;
    follow();
  end

  always @(cal or trim or half or iin) follow();
  always @(negedge start) follow();

  // While the bias moves, the nodes are brought up to date every 50 ns, well
  // inside NODE_TAU. Sampled only at the edges of start, a bias that rose
  // between two edges reached the comparison without its settling.
  always begin
    wait (bias_moving);
    #50;
    follow();
  end

  // COMPARISON
  // The threshold at the input port is (1 + MIRROR_ERROR) times the reference
  // port current plus the latch offset. A comparison still unresolved when
  // start falls leaves the previous decision.
  // The latch offset is scaled by the fraction of iref that the bias has
  // reached, because the imbalance on vin and vref and the latch's own
  // mismatch act against the mirror currents, so while the gate line charges
  // the input-referred offset is smaller. Once settled it keeps its measured
  // value at any iref. With no current at either port the leakage of the
  // changeover and the DAC decides, which the model bench measures at code +0
  // and -0 as ZERO_DECISION_SIGN0 and ZERO_DECISION_SIGN1.
  integer  noise_seed = SEED;
  realtime last_rise = 0.0;
  real     start_rate = 0.0;
  real     in_now;
  real     ref_now;
  real     difference;
  bit      unbiased;
  real     overdrive;
  real     delay;
  realtime rise;

  always @(posedge start) begin
    follow();
    rise = $realtime;
    in_now  = settle(in_goal, in_seen, updated);
    ref_now = settle(ref_goal, ref_seen, updated);
    difference = in_now - ((1.0 + MIRROR_ERROR) * ref_now + LATCH_OFFSET * bias_fraction());
    if (NOISE > 0.0) difference += NOISE * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    unbiased = in_now == 0.0 && ref_now == 0.0 && bias == 0.0;

    overdrive = difference < 0.0 ? -difference : difference;
    if (unbiased) overdrive = OVERDRIVE_UNIT;
    if (overdrive < 1e-18) overdrive = 1e-18;
    delay = DECIDE_DELAY - REGENERATION_TAU * $ln(overdrive / OVERDRIVE_UNIT);
    if (delay < 0.0) delay = 0.0;

    if (delay < 1.0e-3) begin
      #(delay * 1.0e9);
      if (start && last_rise == rise)
        dec = unbiased ? (trim[6] ? ZERO_DECISION_SIGN1 != 0 : ZERO_DECISION_SIGN0 != 0) : difference > 0.0;
    end
  end

  // SUPPLY CURRENT
  // Static branches plus the charge of one comparison at the start rate,
  // taken from the last start period.
  always @(posedge start) begin
    if (last_rise > 0.0) start_rate = 1.0e9 / ($realtime - last_rise);
    last_rise = $realtime;
  end

  always @* idd = iin + STATIC_GAIN * bias + DECISION_CHARGE * start_rate
                  + CONTROLLER_CURRENT * start_rate / 400.0e3;

endmodule
