// trim_model: behavioural master, trim resistor, ramp and comparator around trim_sar, for the logic
// bench (tests/trim_sar_tb.sv). Bench code: not synthesisable, never part of the IP.
//
// Master and trim resistor (cells/master.spice, cells/trim_res.spice; Delbrueck and van Schaik,
// "Bias Current Generators with Wide Dynamic Range", sec. 2.1, eq. 1):
//   I_m = U_T ln(M) / R,   R(code, fine, srch) = (BASE + code + (srch ? 0 : 1/2) - (7 - fine)/8) u
// SRCH high shorts the half-unit segment: the search runs half an LSB fast at every code. The fine
// code (tracking's, issue 16) takes (7 - fine)/8 of a unit off: 111, its value from reset through
// the search, leaves the 5-bit ladder.
// Ramp: tap 3 (I_m / 8) into C; slope = I_3 / C, so slope is proportional to 1 / R:
//   slope(code, fine, srch) = S0 (BASE + target + 1/2) / (BASE + code + (srch ? 0 : 1/2) - (7 - fine)/8)
// where target is the master's ideal code: the real code at which the trimmed slope (SRCH low)
// would be exactly S0 = 0.1 V/us. The untrimmed slope (B4's trial: code 16, SRCH high) is then
// S0 (BASE + target + 1/2) / (BASE + 16), 0.0603 V/us at target 0 to 0.1397 V/us at target 31.
//   dVRAMP/dt = slope while EN is high and RST low; VRAMP = 0 while RST is high; it holds while
//   EN is low and RST low (the branch is cut).
// Comparator (cells/comparator.spice): on each rising edge of CLKC, CMP = 1 when VRAMP is above
// VREF = 0.8 V; the decision holds until the next strobe. Within +-band_mv of VREF the decision
// is a random bit from $urandom with the case's fixed seed (band_mv = 0: an ideal comparator).
// CMP starts at 0 here; the reset test (tests/trim_sar_reset_tb.sv) starts it unknown.
// Drift: the bench may set target again between ramps (after DONE, before a tracking event), as
// the die warming or cooling moves the master's ideal code; each ramp integrates with the target
// it sees.
`timescale 1ns / 1ps
module trim_model (
    input  logic [4:0] code,
    input  logic [2:0] fine,
    input  logic       srch,
    input  logic       rst,
    input  logic       en,
    input  logic       clkc,
    output logic       cmp
);
  localparam real BASE = 23.0;   // units of the base string (cells/trim_res.spice)
  localparam real S0   = 0.1;    // V/us: 1.25 uA into 12.5 pF
  localparam real VREF = 0.8;    // V

  // Set by the bench before each case.
  real    target  = 12.0;        // the master's ideal code (real)
  real    band_mv = 0.0;         // half-width of the comparator's random band
  integer seed    = 1;           // $urandom seed of the random band

  real      vramp   = 0.0;       // V, at t_last
  realtime  t_last  = 0;         // ns
  real      v_strobe = 0.0;      // VRAMP at the last strobe, for the bench
  integer   random_decisions = 0; // decisions drawn at random (noisy cases), for the bench

  initial cmp = 1'b0;

  function automatic real slope(input logic [4:0] c, input logic [2:0] f, input logic s);
    return S0 * (BASE + target + 0.5) / (BASE + real'(c) + (s ? 0.0 : 0.5) - (7.0 - real'(f)) / 8.0);
  endfunction

  // Integrate up to each change of the ramp's inputs with the values held before it.
  logic [4:0] code_q = 5'b10000;
  logic [2:0] fine_q = 3'b111;
  logic       srch_q = 1'b0, rst_q = 1'b1, en_q = 1'b0;
  always @(code or fine or srch or rst or en) begin
    if (rst_q === 1'b1)        vramp = 0.0;
    else if (en_q === 1'b1)    vramp = vramp + slope(code_q, fine_q, srch_q) * ($realtime - t_last) / 1000.0;
    if (rst === 1'b1)          vramp = 0.0;
    t_last = $realtime;
    code_q = code; fine_q = fine; srch_q = srch; rst_q = rst; en_q = en;
  end

  // VRAMP at time t, from its value at t_last and the code and SRCH held since then.
  function automatic real v_at_strobe(input realtime t);
    if (rst_q === 1'b1) return 0.0;
    if (en_q !== 1'b1) return vramp;
    return vramp + slope(code_q, fine_q, srch_q) * (t - t_last) / 1000.0;
  endfunction

  always @(posedge clkc) begin
    real d_mv;
    v_strobe = v_at_strobe($realtime);
    d_mv = (v_strobe - VREF) * 1000.0;
    if (band_mv > 0.0 && d_mv < band_mv && d_mv > -band_mv) begin
      cmp <= $urandom(seed) & 1;
      random_decisions = random_decisions + 1;
    end else begin
      cmp <= (d_mv > 0.0);
    end
  end
endmodule
