// trim_sar: the successive-approximation trim search of Gwadder's master current
// (architecture.md, Operation 2-4; design-review R6, R7, R16).
//
// Every step is counted from the clock, never waited for, so a missing comparator edge cannot
// stall the search. One ramp "slot" is 15 cycles, counted from the edge that starts it:
//   edge +0    code set (trial bit), SRCH set, RST high (6 cycles: the master, tap 3 and the ramp's
//              copy settle after the code step or the SRCH edge; tau ~ 1.3 us, cal.tap3_settle_pct)
//   edge +6    RST released: the ramp starts
//   edge +14   CLKC strobes: the comparator fires on this edge (8 cycles of ramp)
//   edge +15   the decision is taken from CMP, and the next slot starts on the same edge
// Slots 0..4 are the trials of B4..B0 with SRCH high (trim_res then leaves its half-unit segment
// out: R is half an LSB lower at every code, so the search decides half a step fast and the final
// slope is centred in its step); slot 0, B4's trial at the start code 10000, also gives the
// untrimmed slope (half an LSB fast; reported only). Slot 5 is the verify ramp at the final code
// with SRCH low; on its decision edge EN falls, RST stays high and DONE rises. Slot 0 starts on
// the first rising edge after rst_n rises, so DONE rises on edge 1 + 6 x 15 = 91 (limit 100).
// CMP = 1 (VRAMP above VREF at the strobe: too fast) keeps the bit: code up = R up = slope down.
//
// PD before DONE aborts: pd sets the abort flag asynchronously (a pulse shorter than one clock
// period still aborts) and the flag is released through two flops on the clock (synchronous
// release); PD high at a rising edge aborts as well (PD held through rst_n's release, as at a
// power-up with PD high, when rst_n has held the flag clear). While aborted the outputs sit at
// their reset values; the search restarts from 10000 on the 50th rising edge after PD falls (the
// master needs 50 us). After DONE the code is kept; PD aborts a tracking event and holds off TRK
// until the 50th rising edge after it falls (below). rst_n low: code 10000, fine 111, RST high, EN
// low, SRCH low, CLKC low, DONE low.
//
// CLKC is the clock gated by an enable registered on the falling edge (glitch-free), so the
// comparator fires exactly on the 8th rising edge of the ramp.
//
// Tracking (architecture.md, Operation 6 and "At a sensor's scale"; design-review R27, R33, R34,
// R40). TRK is a frame-boundary strobe from the sensor's timing, asynchronous to CLK: two flops
// synchronise it and a third detects its rising edge on the clock, so an edge of TRK starts a
// tracking event on the 3rd rising clock edge after it (the 2nd to 4th if TRK moves within a flop's
// aperture of a clock edge). Tracking moves the combined code K = {code, fine} = 8 code + fine
// (0..255): fine[2:0] drives trim_res's fine segment (F2..F0), whose step is 1/8 of the coarse step
// (0.23-0.50% of every tap), so one event moves every tap by at most one fine step. fine is 111
// from reset, through the search and at DONE (trim_res is then exactly the 5-bit ladder), so the
// search and its rows are unchanged. An event runs only in DONE with the abort flag low, and not
// before the 50th rising edge after PD falls (the master's 50 us, as the search's restart: R40); a
// TRK edge during the search, during PD or those 50 edges after it, or during an event is ignored,
// not queued. An event re-verifies the slope at the kept K with two of the search's slots, SRCH LOW
// (no half-LSB offset), one fine step either side of K:
//   slot A: K + 1 (saturated at 255); CMP = 1 (fast at K + 1): K + 1 on A's decision edge, end
//           (15 cycles)
//   slot B: K - 1 (saturated at 0); CMP = 0 (not fast at K - 1): K - 1 kept on B's decision
//           edge, else K again; the event ends there (30 cycles)
// So the code moves up from K only where the slope at K + 1 is still fast, and back down from K + 1
// only where the slope at K is slow: the two thresholds lie one fine step apart (hysteresis of one
// fine step, 1.8-4 mV of VRAMP at the strobe against the comparator's ~0.3 mV of noise: R33), and
// the code holds wherever the target lies between K - 1 and K + 1 (the hold band, +-1 fine step of
// slope). Each slot is 15 cycles as in the search (RST 6, ramp 8, strobe, decision on edge +15); the
// event ends with EN low, RST high, SRCH low and the new code on that edge. DONE stays high
// throughout. While the slots run, code and fine drive trim_res, so every tap moves by one fine
// step for 15 us in each slot, and a step moves every tap by one fine step when the event ends.
// TRK's minimum spacing is the event's 30 cycles plus the 3 of the synchroniser (33 us at 1 MHz); a
// frame is far longer. PD during an event aborts it on the next rising edge: K again, EN low, RST
// high, SRCH low, DONE high. rst_n clears the synchroniser. Every step is counted; nothing waits on
// CMP.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    input  logic       trk,
    output logic [4:0] code,
    output logic [2:0] fine,
    output logic       rst,
    output logic       en,
    output logic       srch,
    output logic       clkc,
    output logic       done
);
  localparam logic [3:0] RST_CYCLES  = 4'd6;    // RST high before each ramp
  localparam logic [3:0] RAMP_CYCLES = 4'd8;    // release to strobe
  localparam logic [3:0] STROBE_STEP = RST_CYCLES + RAMP_CYCLES;
  localparam logic [2:0] LAST_SLOT   = 3'd5;    // the verify ramp
  localparam logic [5:0] RESTART     = 6'd50;   // cycles from PD falling to the restart
  // The abort flag is seen low from the 3rd edge after PD falls (two-flop release), so the
  // wait counter reaches RESTART - 3 on the edge before the restart.
  localparam logic [5:0] WAIT_LAST   = RESTART - 6'd3;
  localparam logic [4:0] CODE_START  = 5'b10000;

  localparam logic [2:0] FINE_START  = 3'b111;  // the fine segment out: the 5-bit ladder
  localparam logic [7:0] K_MAX       = 8'hff;

  typedef enum logic [2:0] {
    S_IDLE,  // after reset: nothing has started
    S_RUN,   // ramp slots 0..5
    S_WAIT,  // aborted by PD, counting towards the restart
    S_DONE,  // calibrated: code kept, EN low, RST high
    S_TRK    // tracking event: slot 0 (A, K + 1), slot 1 (B, K - 1); DONE stays high
  } state_t;

  state_t     state;
  logic [2:0] slot;      // 0..4 trial of bit B(4-slot), 5 verify
  logic [3:0] step;      // edges since the slot started, 0..14
  logic [5:0] wait_cnt;  // edges seen with the abort flag low
  logic       pd_hold;   // in DONE: PD was high and the master's 50 edges have not passed yet
  logic [1:0] abort_q;   // abort flag: asynchronous set by pd, synchronous release
  logic       arm;       // the next rising edge is the strobe
  logic       strobe_en; // arm, retimed on the falling edge: gates CLKC
  logic [2:0] trk_q;     // TRK: two synchronising flops, then the previous synchronised value
  logic [7:0] kept;      // the combined code {code, fine} at the start of a tracking event (K)

  // TRK's rising edge, synchronised: high for one clock period.
  wire trk_rise = trk_q[1] & ~trk_q[2];
  // The combined code and its neighbours, saturated at 0 and 255.
  wire [7:0] k_now  = {code, fine};
  wire [7:0] k_up   = (k_now == K_MAX) ? K_MAX : k_now + 8'd1;
  wire [7:0] k_down = (kept == 8'd0) ? 8'd0 : kept - 8'd1;
  // In DONE, a TRK edge may start an event: the abort flag low and the master's 50 edges after PD
  // passed (pd_hold counts them as S_WAIT does for the restart; the 50th edge itself may start one).
  wire trk_ready = !pd_hold || wait_cnt == WAIT_LAST;

  // PD itself joins the flag: rst_n holds abort_q clear even while PD is high, and only PD's
  // rising edge sets it, so with PD held through rst_n's release the flag alone would let the
  // first edge start the search (EN and SRCH high for a cycle) before the next edge aborts it.
  wire abort = abort_q[1] | pd;

  // Abort flag: set at once by PD (level or short pulse), cleared two edges after PD falls.
  always_ff @(posedge clk or negedge rst_n or posedge pd) begin
    if (!rst_n)  abort_q <= 2'b00;
    else if (pd) abort_q <= 2'b11;
    else         abort_q <= {abort_q[0], 1'b0};
  end

  // TRK synchroniser and edge detector.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trk_q <= 3'b000;
    else        trk_q <= {trk_q[1:0], trk};
  end

  // Bit under trial in slots 0..4 (one-hot, B4 first) and the next one (none after B0).
  logic [4:0] cur_bit, next_bit;
  always_comb begin
    cur_bit  = CODE_START >> slot;
    next_bit = cur_bit >> 1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      slot     <= 3'd0;
      step     <= 4'd0;
      wait_cnt <= 6'd0;
      code     <= CODE_START;
      fine     <= FINE_START;
      rst      <= 1'b1;
      en       <= 1'b0;
      srch     <= 1'b0;
      done     <= 1'b0;
      arm      <= 1'b0;
      kept     <= {CODE_START, FINE_START};
      pd_hold  <= 1'b0;
    end else if (abort && (state == S_TRK || state == S_DONE)) begin
      // PD in DONE holds the code; during a tracking event it aborts the event and keeps the code it
      // started from. Either way TRK waits for the master's 50 edges after PD falls.
      state    <= S_DONE;
      slot     <= 3'd0;
      step     <= 4'd0;
      wait_cnt <= 6'd0;
      pd_hold  <= 1'b1;
      if (state == S_TRK) {code, fine} <= kept;
      rst      <= 1'b1;
      en       <= 1'b0;
      srch     <= 1'b0;
      arm      <= 1'b0;
    end else if (abort) begin
      // Aborted (or still held) by PD: reset values, and count from zero again.
      state    <= S_WAIT;
      slot     <= 3'd0;
      step     <= 4'd0;
      wait_cnt <= 6'd0;
      code     <= CODE_START;
      fine     <= FINE_START;
      rst      <= 1'b1;
      en       <= 1'b0;
      srch     <= 1'b0;
      done     <= 1'b0;
      arm      <= 1'b0;
    end else begin
      case (state)
        S_IDLE, S_WAIT: begin
          if (state == S_IDLE || wait_cnt == WAIT_LAST) begin
            // Start slot 0: B4's trial at 10000, SRCH high, RST high, EN high.
            state    <= S_RUN;
            slot     <= 3'd0;
            step     <= 4'd0;
            wait_cnt <= 6'd0;
            code     <= CODE_START;
            rst      <= 1'b1;
            en       <= 1'b1;
            srch     <= 1'b1;
          end else begin
            wait_cnt <= wait_cnt + 6'd1;
          end
        end

        S_RUN: begin
          arm <= (step == STROBE_STEP - 4'd2);          // set on the edge before the strobe's
          if (step == RST_CYCLES - 4'd1) rst <= 1'b0;    // release on edge +RST_CYCLES
          if (step != STROBE_STEP) begin
            step <= step + 4'd1;
          end else begin
            // The edge after the strobe: decide, then start the next slot.
            step <= 4'd0;
            rst  <= 1'b1;
            if (slot == LAST_SLOT) begin
              state <= S_DONE;
              en    <= 1'b0;
              done  <= 1'b1;
            end else begin
              slot <= slot + 3'd1;
              code <= (code & ~cur_bit) | (cmp ? cur_bit : 5'b00000) | next_bit;
              srch <= (slot != 3'd4);                    // after B0: the verify ramp, SRCH low
            end
          end
        end

        S_DONE: begin
          // Calibrated: hold the code; a TRK edge (abort flag low, the master's 50 edges after PD
          // passed) starts an event with slot A at K + 1, SRCH low.
          if (pd_hold) begin
            if (wait_cnt == WAIT_LAST) pd_hold  <= 1'b0;
            else                       wait_cnt <= wait_cnt + 6'd1;
          end
          if (trk_rise && trk_ready) begin
            state <= S_TRK;
            slot  <= 3'd0;
            step  <= 4'd0;
            kept  <= k_now;
            {code, fine} <= k_up;
            rst   <= 1'b1;
            en    <= 1'b1;
            srch  <= 1'b0;
          end
        end

        S_TRK: begin
          // The search's slot timing, SRCH low; DONE stays high.
          arm <= (step == STROBE_STEP - 4'd2);
          if (step == RST_CYCLES - 4'd1) rst <= 1'b0;
          if (step != STROBE_STEP) begin
            step <= step + 4'd1;
          end else begin
            step <= 4'd0;
            rst  <= 1'b1;
            if (slot == 3'd0 && !cmp) begin
              // Not fast at K + 1: slot B at K - 1.
              slot <= 3'd1;
              {code, fine} <= k_down;
            end else begin
              // Slot A fast: K + 1 (already on the bits). Slot B: K - 1 (on the bits) if not fast
              // there, else K again.
              state <= S_DONE;
              slot  <= 3'd0;
              en    <= 1'b0;
              if (slot == 3'd1 && cmp) {code, fine} <= kept;
            end
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end

  // Strobe enable, retimed on the falling edge so that CLKC = clk & strobe_en has no glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_en <= 1'b0;
    else        strobe_en <= arm & ~abort;
  end

  assign clkc = clk & strobe_en;

endmodule
