// trim_sar_tb: self-checking bench of the trim search (rtl/trim_sar.sv) around the behavioural
// master, ramp and comparator of tests/trim_model.sv (architecture.md, Logic; specification,
// "The check"; second review case 3). Bench code: not synthesisable.
//
// Run (tests/logic.sh does this in $SIGNOFF_DIR):
//   iverilog -g2012 -o logic.vvp rtl/trim_sar.sv tests/trim_model.sv tests/trim_sar_tb.sv
//   vvp -n logic.vvp +cases=tests/cases/logic_cases.txt
// Prints each failing case by name (with its first five failed checks) and ends with one line
// "failures = N", N the number of failing cases. A case list that cannot be read, or a run that
// reaches its bound of MAX_EDGES clock cycles, stops with $fatal and prints no "failures" line.
//
// Clock: 1 MHz, rising edges at 0.5 us + k us. Each case pulls rst_n low 200 ns after a falling
// edge, releases it 3 us later (t_rel, 300 ns before a rising edge) and then applies its own
// events at t_rel + at_ns. Stimuli never fall within 5 ns of a clock edge.
//
// Reference (written from the header of rtl/trim_sar.sv and architecture.md, Operation 2-4): an
// edge-by-edge expectation of every output. On the first rising edge after rst_n rises the search
// starts: slot k of 15 edges (k = 0..4 the trials of B4..B0 with SRCH high, k = 5 the verify ramp
// with SRCH low); in a slot, RST high for edges +0..+5, released on +6, CLKC once on +14 (the 8th
// rising edge after RST's release, and on no other edge), the decision on +15 from the CMP that the
// strobe left: CMP = 1 keeps the bit, the next bit is set for its trial. After the verify ramp's
// decision edge (edge 91 from rst_n's release): EN low, RST high, DONE high, code kept and nothing
// changes until rst_n. PD high at a rising edge, or a PD pulse since the last one, before DONE:
// outputs at their reset values from that edge (code 10000, RST high, EN, SRCH, CLKC and DONE low),
// and the search starts again on the 50th rising edge after PD falls. After DONE, PD changes
// nothing. rst_n low: reset values at once (checked 1 ns after its fall) and while it stays low.
// CLKC: every rise on a rising clock edge and every fall on a falling one (or on rst_n's fall), so
// a pulse is exactly one high half-period: no glitch. No output is ever X or Z after the first reset.
//
// Case kinds (tests/cases/logic_cases.txt; the right code is the one whose window (c - 1/2,
// c + 1/2] holds the target, at a half-code point either neighbour, and 0 or 31 beyond the range):
//   clean     ideal comparator: the right code, DONE within 100 cycles of rst_n's release, and the
//             verify ramp (SRCH low, at that code) within half a step of VREF at its strobe
//   noisy     the comparator's decision is a random bit within +-band_mv of VREF ($urandom, seed):
//             the code within one code of the target, DONE within 100 cycles
//   pd_pulse  PD high at at_ns for width_ns (less than a clock period) during the search: the
//             restart and then the right code
//   pd_held   PD high at at_ns (negative: before rst_n's release) for width_ns: reset values,
//             nothing advances, DONE low; then the restart and the right code
//   pd_done   PD at at_ns for width_ns after DONE: the code and every output kept
//   rstn      rst_n low at at_ns for width_ns: reset values at once, then a clean search from its
//             release (the right code, DONE within 100 cycles of that release)
//   track     tracking (rtl/trim_sar.sv, header; architecture.md, Operation 6): a clean search at
//             target; on DONE's edge the model's target moves to target2 (the die warms or cools);
//             trk_n rising edges of TRK, the first at trk_ns, trk_gap_ns apart, each high for
//             TRK_HIGH; a PD pulse at at_ns for width_ns when width_ns > 0. Checked: the case's
//             code_end and its number of tracking events (both written by tests/cases/
//             logic_cases.py from the rules below, apart from this bench), beside the edge-by-edge
//             reference. code_end is the combined code K = 8 code + fine (tracking moves the fine
//             code, issue 16).
//   frames    R33: a search at target with the comparator random within +-band_mv of VREF (its
//             noise), then trk_n TRK edges trk_gap_ns apart at the same target (a fixed
//             temperature, the target on a code boundary or a fine offset from one): the code
//             changes over the last 100 frames are counted (printed as track_toggles, the most over
//             the frames cases), and K must end in its hold band, |K - K*| <= 1.5 with K* = 8 target
//             + 7 (one fine step either side, and the noise's share of one); beside the edge-by-edge
//             reference. code_end and events are -1 (not checked).
// A track or frames case's line has six more fields: target2 trk_ns trk_n trk_gap_ns code_end events.
//
// Tracking reference (issue 16): the combined code K = {code, fine}, 8 code + fine; the search
// leaves fine at 111 (from reset, through the search and at DONE). TRK is sampled on each rising
// edge into two synchronising flops and a third that detects its rise, all cleared by rst_n: an
// edge k sees a rise when TRK was high at edge k - 2 and low at edge k - 3. In DONE, such an edge
// with the abort flag low starts an event (the flag is high on every edge with PD high and on the
// two edges after PD falls), and, once PD has come in DONE or in an event, only from the 50th edge
// after PD fell (R40). Event: slot A at min(K + 1, 255), slot B at max(K - 1, 0), each a search
// slot with SRCH LOW and DONE high (RST high for edges +0..+5, CLKC on +14, the decision on +15
// from CMP); A's CMP = 1 ends the event at min(K + 1, 255), else slot B starts on that edge; B's
// CMP = 0 ends it at max(K - 1, 0), CMP = 1 at K; the end edge gives DONE's outputs with the new
// K. A rise in the search, in an event, under the abort flag or in PD's 50 edges is lost. An abort
// edge during an event gives DONE's outputs with K.
`timescale 1ns / 1ps
module trim_sar_tb;
  localparam realtime TCLK      = 1000.0;   // ns: 1 MHz
  localparam integer  MAX_EDGES = 2000000;  // bound of the whole run, in clock cycles
  localparam integer  CASE_EDGES = 400;     // bound for DONE after a case's last event
  localparam integer  AFTER_DONE = 60;      // cycles watched after DONE
  localparam integer  DONE_LIMIT = 100;     // cycles from rst_n's release to DONE (cal_cycles)
  localparam integer  RESTART   = 50;       // the restart's rising edge after PD falls
  localparam logic [4:0] CODE_START = 5'b10000;

  localparam realtime TRK_HIGH  = 5000.0;   // ns: TRK's high time in a track case
  localparam integer  FRAMES_COUNTED = 100; // a frames case counts the code changes of its last 100

  logic       clk = 1'b0, rst_n = 1'b1, pd = 1'b0, trk = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic [2:0] fine;
  logic       rst, en, srch, clkc, done;

  trim_sar   dut  (.clk, .rst_n, .pd, .cmp, .trk, .code, .fine, .rst, .en, .srch, .clkc, .done);
  trim_model model(.code, .fine, .srch, .rst, .en, .clkc, .cmp);

  // ---------------------------------------------------------------- clock and its edge record
  integer  edge_n = 0;                // rising edges so far (edge_n is set before clk rises)
  realtime t_rise = -1.0, t_fall = -1.0;
  logic    pd_at_edge = 1'b0;         // PD at the last rising edge
  logic    pd_rose = 1'b0;            // PD rose since the last rising edge (set by its posedge)
  logic    pd_rose_at_edge = 1'b0;
  logic    clkc_rose = 1'b0;          // CLKC rose since the last sample
  integer  pd_fall_edge = -100;       // edge_n when PD last fell (it fell after that edge)
  logic [2:0] trk_h = 3'b000;         // TRK at the last three rising edges (bit 0 the last)
  logic    trk_rise_at_edge = 1'b0;   // the synchronised rise seen by this edge's logic
  always @(posedge pd) pd_rose = 1'b1;
  always @(negedge pd) pd_fall_edge = edge_n;

  initial forever begin
    #(TCLK / 2);
    edge_n          = edge_n + 1;
    t_rise          = $realtime;
    pd_at_edge      = pd;
    pd_rose_at_edge = pd_rose;
    pd_rose         = 1'b0;
    // TRK's synchroniser as the logic sees it: cleared while rst_n is low.
    trk_rise_at_edge = trk_h[1] & ~trk_h[2];
    trk_h            = (rst_n === 1'b1) ? {trk_h[1:0], trk} : 3'b000;
    clk             = 1'b1;
    #(TCLK / 2);
    t_fall = $realtime;
    clk    = 1'b0;
  end

  always @(posedge clk) if (edge_n >= MAX_EDGES)
    $fatal(1, "trim_sar_tb: bound of %0d clock cycles reached before the case list ended", MAX_EDGES);

  // ---------------------------------------------------------------- failure record
  string  case_name = "power-up";
  integer case_errs = 0;               // failed checks in this case
  integer failures  = 0;               // failing cases
  integer n_cases   = 0;
  integer rel_edge  = 0;               // edge_n when rst_n last rose
  integer trk_events_all = 0;          // tracking events over the run (printed)
  integer trk_aborts_all = 0;
  integer toggles_max = -1;            // the most code changes in 100 frames over the frames cases
  integer frames_cases = 0;
  localparam integer MAX_FRAMES = 512;
  logic [7:0] k_frame [0:MAX_FRAMES-1]; // frames: K before each TRK edge, then after the last event
  integer n_frame = 0;

  task automatic fail(input string msg);
    if (case_errs < 5)
      $display("FAIL %s: %s (rising edge %0d after rst_n's release)", case_name, msg, edge_n - rel_edge);
    case_errs = case_errs + 1;
  endtask

  // ---------------------------------------------------------------- reference of the slot timing
  typedef enum {P_OFF, P_RESET, P_IDLE, P_RUN, P_ABORT, P_DONE, P_TRK} phase_t;
  phase_t     phase = P_OFF;           // P_OFF: before the first reset, nothing is checked
  integer     slot_start = 0;          // edge on which the current slot started
  integer     slot = 0;                // 0..4 trials of B4..B0, 5 verify
  logic [4:0] ref_code = CODE_START;
  integer     fall_count = 0;          // rising edges since PD fell, while aborted
  integer     done_edge = -1;          // edge of DONE
  realtime    t_done = 0;              // time of DONE
  integer     restarts = 0;            // search starts after a PD abort
  logic [7:0] done_k;                  // the combined code K kept in DONE
  real        v_verify = -1.0;         // VRAMP at the verify ramp's strobe
  logic       prev_cmp = 1'b0;         // CMP after the previous edge (the strobe's decision)
  logic [4:0] search_code;             // the code at DONE (before any tracking event)
  real        target_after = 12.0;     // the model's target from DONE's edge on
  integer     trk_events = 0;          // tracking events started
  integer     trk_aborts = 0;          // tracking events aborted by PD
  integer     trk_slot = 0;            // 0: slot A (K + 1), 1: slot B (K - 1)
  logic [7:0] trk_k;                   // K on the code and fine bits in the event's current slot
  logic       pd_in_done = 1'b0;       // PD came in DONE or in an event (TRK waits 50 edges after it)
  logic [2:0] exp_fine = 3'b111;       // the fine code expect_outputs checks

  function automatic logic [4:0] sar_step(input logic [4:0] c, input integer k, input logic d);
    logic [4:0] bit_k, bit_next;
    bit_k    = CODE_START >> k;
    bit_next = bit_k >> 1;
    return (c & ~bit_k) | (d ? bit_k : 5'b0) | bit_next;
  endfunction

  // Any X or Z bit. (Icarus 13's $isunknown reads a concatenation as unknown: an XOR reduction
  // is X exactly when a bit is X or Z.)
  function automatic logic has_x(input logic [9:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic expect_outputs(input string what, input logic [4:0] c, input logic r, input logic e,
                                input logic s, input logic d);
    if (has_x({code, rst, en, srch, clkc, done}))
      fail($sformatf("%s: an output is unknown (code %b rst %b en %b srch %b clkc %b done %b)",
                     what, code, rst, en, srch, clkc, done));
    else if (code !== c || fine !== exp_fine || rst !== r || en !== e || srch !== s || done !== d)
      fail($sformatf("%s: code %b fine %b rst %b en %b srch %b done %b, expected %b %b %b %b %b %b",
                     what, code, fine, rst, en, srch, done, c, exp_fine, r, e, s, d));
  endtask

  // The outputs with the combined code K on code and fine.
  task automatic expect_k(input string what, input logic [7:0] k, input logic r, input logic e,
                          input logic s, input logic d);
    exp_fine = k[2:0];
    expect_outputs(what, k[7:3], r, e, s, d);
    exp_fine = 3'b111;
  endtask

  task automatic expect_reset(input string what);
    expect_outputs(what, CODE_START, 1'b1, 1'b0, 1'b0, 1'b0);
    if (clkc !== 1'b0) fail($sformatf("%s: CLKC is %b, expected 0", what, clkc));
  endtask

  task automatic start_search();
    slot_start = edge_n;
    slot       = 0;
    ref_code   = CODE_START;
    phase      = P_RUN;
    expect_outputs("search start (B4's trial)", CODE_START, 1'b1, 1'b1, 1'b1, 1'b0);
  endtask

  // CLKC: rises only on a rising clock edge, falls only on a falling one (or at rst_n's fall).
  always @(posedge clkc) begin
    clkc_rose = 1'b1;
    if (phase != P_OFF && !(clk === 1'b1 && $realtime == t_rise))
      fail("CLKC rose away from a rising clock edge (glitch)");
  end
  always @(negedge clkc) begin
    if (phase != P_OFF && !(clk === 1'b0 && $realtime == t_fall) && rst_n !== 1'b0)
      fail("CLKC fell away from a falling clock edge (glitch)");
  end
  always @(clkc) if (phase != P_OFF && has_x({9'b0, clkc})) fail("CLKC unknown");

  // rst_n: reset values at once.
  always @(negedge rst_n) begin
    phase = P_RESET;
    #1;
    expect_reset("1 ns after rst_n fell");
  end
  always @(posedge rst_n) begin
    rel_edge = edge_n;
    pd_rose  = 1'b0;   // a PD pulse inside the reset is the reset's (only PD high at an edge counts)
    if (phase != P_OFF) phase = P_IDLE;
  end

  function automatic logic [7:0] k_up(input logic [7:0] k);
    return (k == 8'd255) ? 8'd255 : k + 8'd1;
  endfunction
  function automatic logic [7:0] k_down(input logic [7:0] k);
    return (k == 8'd0) ? 8'd0 : k - 8'd1;
  endfunction

  // Every rising edge, 1 ns after it (every output of the edge has settled; no stimulus moves
  // within 5 ns of an edge): the outputs against the reference.
  always @(posedge clk) begin
    logic   abort_now;
    integer step;
    logic   strobe_expected, strobe_seen, abort_edge;
    #1;
    strobe_seen = clkc_rose;
    clkc_rose   = 1'b0;
    strobe_expected = 1'b0;
    abort_edge = 1'b0;
    abort_now = (pd_at_edge === 1'b1 || pd_rose_at_edge === 1'b1);
    case (phase)
      P_OFF: ;
      P_RESET: expect_reset("rst_n low");
      P_DONE: begin
        // The abort flag: PD high at this edge or fallen since the edge before the last; after a PD
        // in DONE, TRK waits for the 50th edge after PD fell.
        if (pd_at_edge === 1'b1 || pd_rose_at_edge === 1'b1) pd_in_done = 1'b1;
        if (trk_rise_at_edge && !(pd_at_edge === 1'b1 || edge_n - pd_fall_edge <= 2) &&
            !(pd_in_done && edge_n - pd_fall_edge < RESTART)) begin
          phase      = P_TRK;
          trk_slot   = 0;
          slot_start = edge_n;
          trk_k      = k_up(done_k);
          trk_events = trk_events + 1;
          expect_k("tracking: slot A starts", trk_k, 1'b1, 1'b1, 1'b0, 1'b1);
        end else begin
          expect_k("after DONE", done_k, 1'b1, 1'b0, 1'b0, 1'b1);
        end
      end
      P_TRK: begin
        if (pd_at_edge === 1'b1 || pd_rose_at_edge === 1'b1) pd_in_done = 1'b1;
        if (pd_at_edge === 1'b1 || edge_n - pd_fall_edge <= 2) begin
          abort_edge = 1'b1;
          phase      = P_DONE;
          trk_aborts = trk_aborts + 1;
          expect_k("tracking: aborted by PD", done_k, 1'b1, 1'b0, 1'b0, 1'b1);
        end else begin
          step = edge_n - slot_start;
          if (step == 15) begin
            if (trk_slot == 0 && prev_cmp !== 1'b1) begin
              trk_slot   = 1;
              slot_start = edge_n;
              trk_k      = k_down(done_k);
              expect_k("tracking: slot B starts", trk_k, 1'b1, 1'b1, 1'b0, 1'b1);
            end else begin
              if (trk_slot == 0 || prev_cmp !== 1'b1) done_k = trk_k;
              phase = P_DONE;
              expect_k($sformatf("tracking: end of slot %s (decision %b)",
                                 trk_slot == 0 ? "A" : "B", prev_cmp),
                       done_k, 1'b1, 1'b0, 1'b0, 1'b1);
            end
          end else begin
            strobe_expected = (step == 14);
            expect_k($sformatf("tracking: slot %s, edge +%0d", trk_slot == 0 ? "A" : "B", step),
                     trk_k, step < 6, 1'b1, 1'b0, 1'b1);
          end
        end
      end
      default: begin
        if (abort_now) begin
          abort_edge = (phase != P_ABORT);
          phase      = P_ABORT;
          fall_count = (pd_at_edge === 1'b1) ? 0 : 1;
          // The abort edge itself may carry the strobe that the falling edge before PD armed
          // (its decision is never taken); CLKC is checked from the next edge.
          if (abort_edge)
            expect_outputs("PD: aborted", CODE_START, 1'b1, 1'b0, 1'b0, 1'b0);
          else
            expect_reset("PD: aborted");
        end else if (phase == P_ABORT) begin
          fall_count = fall_count + 1;
          if (fall_count == RESTART) begin
            restarts = restarts + 1;
            start_search();
          end else begin
            expect_reset($sformatf("PD: waiting, edge %0d after PD fell", fall_count));
          end
        end else if (phase == P_IDLE) begin
          if (edge_n != rel_edge + 1) fail("idle past the first edge after rst_n's release");
          start_search();
        end else begin  // P_RUN
          step = edge_n - slot_start;
          if (step == 15) begin
            // Decision edge: CMP as the strobe left it.
            if (slot < 5) begin
              ref_code   = sar_step(ref_code, slot, prev_cmp);
              slot       = slot + 1;
              slot_start = edge_n;
              expect_outputs($sformatf("slot %0d start (decision %b)", slot, prev_cmp),
                             ref_code, 1'b1, 1'b1, slot < 5, 1'b0);
            end else begin
              phase     = P_DONE;
              done_edge = edge_n;
              t_done    = t_rise;
              done_k    = {ref_code, 3'b111};
              search_code = ref_code;
              v_verify  = model.v_strobe;
              model.target = target_after;   // the die warms or cools from here (track cases)
              expect_outputs("DONE", ref_code, 1'b1, 1'b0, 1'b0, 1'b1);
            end
          end else begin
            strobe_expected = (step == 14);
            expect_outputs($sformatf("slot %0d, edge +%0d", slot, step), ref_code, step < 6,
                           1'b1, slot < 5, 1'b0);
          end
        end
      end
    endcase
    // CLKC once on the strobe edge, on no other edge; an abort edge may carry the strobe that the
    // falling edge before it armed.
    if (phase != P_OFF && !abort_edge) begin
      if (strobe_expected && !strobe_seen)
        fail($sformatf("no CLKC on the 8th rising edge after RST's release (slot %0d)", slot));
      if (!strobe_expected && strobe_seen)
        fail("CLKC on an edge that is not a strobe");
    end
    if (phase != P_OFF && phase != P_RESET && has_x({9'b0, cmp})) fail("CMP unknown");
    prev_cmp = cmp;
  end

  // ---------------------------------------------------------------- cases
  function automatic logic code_right(input integer c, input real t);
    real lo, hi;
    lo = (c == 0)  ? -1.0e9 : c - 0.5;
    hi = (c == 31) ?  1.0e9 : c + 0.5;
    return (t >= lo - 1.0e-9) && (t <= hi + 1.0e-9);
  endfunction

  task automatic wait_done();
    integer e0;
    e0 = edge_n;
    while (phase != P_DONE && edge_n < e0 + CASE_EDGES) @(posedge clk);
    #2;
    while (phase == P_TRK && edge_n < e0 + CASE_EDGES) @(posedge clk);
    #2;
  endtask

  task automatic run_case(input string name, input string kind, input real target, input integer seed,
                          input real band_mv, input real at_ns, input real width_ns,
                          input real target2, input real trk_ns, input integer trk_n,
                          input real trk_gap_ns, input integer code_end, input integer events);
    realtime t_rel;
    integer  cycles;
    real     half_step_v;
    integer  toggles;
    real     k_star;
    case_name = name;
    case_errs = 0;
    n_cases   = n_cases + 1;
    if (kind != "clean" && kind != "noisy" && kind != "pd_pulse" && kind != "pd_held" &&
        kind != "pd_done" && kind != "rstn" && kind != "track" && kind != "frames")
      $fatal(1, "trim_sar_tb: case %s has an unknown kind %s", name, kind);
    if (kind == "pd_pulse" && width_ns >= TCLK)
      $fatal(1, "trim_sar_tb: case %s: a pd_pulse is shorter than a clock period", name);
    if ((kind == "track" || kind == "frames") && trk_n > 1 && trk_gap_ns <= TRK_HIGH + 1000.0)
      $fatal(1, "trim_sar_tb: case %s: TRK's edges lie more than its high time and a period apart", name);
    if (at_ns < -2500.0)
      $fatal(1, "trim_sar_tb: case %s: events start at most 2.5 us before the release", name);

    // Reset: rst_n low 200 ns after a falling edge, for 3 us; the model takes the case's master.
    @(negedge clk);
    #200;
    pd            = 1'b0;
    trk           = 1'b0;
    rst_n         = 1'b0;
    model.target  = target;
    target_after  = (kind == "track" || kind == "frames") ? target2 : target;
    pd_in_done    = 1'b0;
    n_frame       = 0;
    trk_events    = 0;
    trk_aborts    = 0;
    pd_fall_edge  = -100;
    model.band_mv = (kind == "noisy" || kind == "frames") ? band_mv : 0.0;
    model.seed    = seed;
    done_edge     = -1;
    restarts      = 0;
    v_verify      = -1.0;
    t_rel         = $realtime + 3000.0;
    fork
      begin
        #3000 rst_n = 1'b1;
      end
      begin
        if (kind == "pd_pulse" || kind == "pd_held" || kind == "pd_done" ||
            (kind == "track" && width_ns > 0.0)) begin
          #(3000.0 + at_ns) pd = 1'b1;
          #(width_ns) pd = 1'b0;
        end
      end
      begin
        if (kind == "track" || kind == "frames") begin
          #(3000.0 + trk_ns);
          for (int i = 0; i < trk_n; i++) begin
            if (n_frame < MAX_FRAMES) k_frame[n_frame] = {code, fine};
            n_frame = n_frame + 1;
            trk = 1'b1;
            #(TRK_HIGH) trk = 1'b0;
            if (i < trk_n - 1) #(trk_gap_ns - TRK_HIGH);
          end
        end
      end
      begin
        if (kind == "rstn") begin
          #(3000.0 + at_ns) rst_n = 1'b0;
          #(width_ns) rst_n = 1'b1;
        end
      end
    join
    wait_done();
    if (phase != P_DONE) begin
      fail($sformatf("no DONE within %0d cycles of the case's last event", CASE_EDGES));
    end else begin
      repeat (AFTER_DONE) @(posedge clk);
      #2;
      cycles = done_edge - rel_edge;
      if (!code_right(search_code, target) && kind != "noisy" && kind != "frames")
        fail($sformatf("search ended on code %0d; the target %0.2f lies outside its window", search_code, target));
      if ((kind == "noisy" || kind == "frames") && (search_code > target + 1.0 + 1.0e-9 || search_code < target - 1.0 - 1.0e-9))
        fail($sformatf("ended on code %0d, more than one code from the target %0.2f", search_code, target));
      if (kind == "track") begin
        if (trk_events != events)
          fail($sformatf("%0d tracking events, expected %0d", trk_events, events));
        if (done_k != code_end || {code, fine} !== 8'(code_end))
          fail($sformatf("K %0d after tracking (reference %0d), expected %0d", {code, fine}, done_k, code_end));
      end else if (kind == "frames") begin
        // The code changes of the last FRAMES_COUNTED frames, and K in its hold band at the end.
        if (n_frame < MAX_FRAMES) k_frame[n_frame] = {code, fine};
        n_frame = n_frame + 1;
        toggles = 0;
        for (int i = n_frame - FRAMES_COUNTED; i < n_frame; i++)
          if (i > 0 && k_frame[i] != k_frame[i - 1]) toggles = toggles + 1;
        if (n_frame < FRAMES_COUNTED + 1 || n_frame > MAX_FRAMES)
          fail($sformatf("%0d frames: at least %0d, at most %0d", n_frame - 1, FRAMES_COUNTED, MAX_FRAMES - 1));
        else if (toggles > toggles_max) toggles_max = toggles;
        frames_cases = frames_cases + 1;
        k_star = 8.0 * target2 + 7.0;
        if (real'({code, fine}) > k_star + 1.5 || real'({code, fine}) < k_star - 1.5)
          fail($sformatf("K %0d after %0d frames, outside the hold band of K* = %0.3f", {code, fine},
                         trk_n, k_star));
        if (trk_events != trk_n)
          fail($sformatf("%0d tracking events in %0d frames", trk_events, trk_n));
        $display("frames %s: %0d code changes in the last %0d frames, K %0d (K* %0.3f)", name, toggles,
                 FRAMES_COUNTED, {code, fine}, k_star);
      end else if (trk_events != 0) begin
        fail($sformatf("%0d tracking events without TRK", trk_events));
      end
      if ((kind == "clean" || kind == "noisy" || kind == "rstn" || kind == "pd_done" || kind == "track" ||
           kind == "frames") && cycles > DONE_LIMIT)
        fail($sformatf("DONE %0d cycles after rst_n's release (limit %0d)", cycles, DONE_LIMIT));
      if (kind == "pd_pulse" || kind == "pd_held") begin
        if (restarts != 1) fail($sformatf("%0d restarts after PD, expected 1", restarts));
      end else if (restarts != 0) begin
        fail($sformatf("%0d restarts, expected none", restarts));
      end
      // Verify ramp: SRCH low at the final code; in range, its strobe within half a step of VREF.
      half_step_v = 0.8 * 0.5 / (23.5 + search_code);
      if (kind != "noisy" && kind != "frames" && target >= 0.0 && target <= 31.0 &&
          (v_verify > 0.8 + half_step_v + 1.0e-9 || v_verify < 0.8 - half_step_v - 1.0e-9))
        fail($sformatf("verify ramp at %0.4f V at its strobe, more than half a step (%0.4f V) from 0.8 V",
                       v_verify, half_step_v));
      if (kind == "pd_done" && (t_rel + at_ns) < t_done)
        fail("pd_done: PD came before DONE; the case's at_ns is too early");
    end
    trk_events_all = trk_events_all + trk_events;
    trk_aborts_all = trk_aborts_all + trk_aborts;
    if (case_errs > 0) begin
      failures = failures + 1;
      $display("case %s failed: %0d failed checks", name, case_errs);
    end
  endtask

  // ---------------------------------------------------------------- the case list
  initial begin
    string  path, line, name, kind;
    logic [8*400-1:0] buf_r;  // one line of the case list, at most 400 characters
    integer fd, n, seed, lines;
    real    target, band_mv, at_ns, width_ns, target2, trk_ns, trk_gap_ns;
    integer trk_n, code_end, events;
    if (!$value$plusargs("cases=%s", path))
      $fatal(1, "trim_sar_tb: no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "trim_sar_tb: cannot read %s", path);
    // Power-up: rst_n high with every register unknown (nothing checked) until the first case's
    // reset.
    lines = 0;
    while (!$feof(fd)) begin
      buf_r = '0;
      n = $fgets(buf_r, fd);  // into a reg: Icarus 12 reads no string here
      line = string'(buf_r);
      lines = lines + 1;
      // Blank lines and comments (#) are skipped.
      if (n != 0 && line.len() != 0 && line[0] != "#" && line[0] != "\n") begin
        target2 = 0.0; trk_ns = 0.0; trk_n = 0; trk_gap_ns = 0.0; code_end = 0; events = 0;
        n = $sscanf(line, "%s %s %f %d %f %f %f %f %f %d %f %d %d", name, kind, target, seed, band_mv,
                    at_ns, width_ns, target2, trk_ns, trk_n, trk_gap_ns, code_end, events);
        if (n != 7 && n != 13)
          $fatal(1, "trim_sar_tb: %s line %0d: 7 fields (13 for a track or frames case) expected: %s", path, lines, line);
        if ((kind == "track" || kind == "frames") != (n == 13))
          $fatal(1, "trim_sar_tb: %s line %0d: a track or frames case has 13 fields, every other 7", path, lines);
        run_case(name, kind, target, seed, band_mv, at_ns, width_ns, target2, trk_ns, trk_n,
                 trk_gap_ns, code_end, events);
      end
    end
    $fclose(fd);
    if (n_cases == 0) $fatal(1, "trim_sar_tb: no case in %s", path);
    $display("cases = %0d", n_cases);
    $display("random_decisions = %0d", model.random_decisions);
    $display("tracking_events = %0d", trk_events_all);
    $display("tracking_aborts = %0d", trk_aborts_all);
    if (frames_cases > 0) begin
      $display("frames_cases = %0d", frames_cases);
      $display("track_toggles = %0d", toggles_max);
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
