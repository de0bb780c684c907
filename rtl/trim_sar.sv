// trim_sar: the successive-approximation trim search of Gwadder's master current
// (architecture.md, Operation 2-4, with the two changes of the second review: longer reset
// before a ramp that follows a code step, for tap 3 to settle, and an asynchronous PD abort).
//
// Every step is counted from the clock, never waited for, so a missing comparator edge cannot
// stall the search. One ramp "slot" is R + 9 cycles, counted from the edge that starts it:
//   edge +0    code set (trial bit), RST high  (R cycles: tap 3 and delta settle, tau ~ 1.3 us)
//   edge +R    RST released: the ramp starts
//   edge +R+8  CLKC strobes: the comparator fires on this edge (8 cycles of ramp)
//   edge +R+9  the decision is taken from CMP, and the next slot starts on the same edge
// R is 2 where the code has not just changed (slot 0, the plain ramp; slot 1, whose trial is the
// start code 10000) and 6 after a code step (slots 2..6). The second review asked four everywhere;
// with four, then five, tap 3's settling still cost the search ramps up to 0.28%, then 0.145% of
// slope at ff (cal.tap3_settle_pct) against the 0.1% budget line, and six everywhere overruns 100.
// Slots: 0 the plain ramp (SRCH low: the untrimmed slope), 1..5 the bits B4..B0 (SRCH high),
// 6 the verify ramp at the final code (SRCH low). Slot 0 starts on the first rising edge after
// rst_n rises, so DONE rises on edge 1 + 2 x 11 + 5 x 15 = 98 after reset release (limit 100).
// CMP = 1 (VRAMP above VREF at the strobe: too fast) keeps the bit: code up = R up = slope down.
//
// PD before DONE aborts: pd sets the abort flag asynchronously (a pulse shorter than one clock
// period still aborts) and the flag is released through two flops on the clock (synchronous
// release). While aborted the outputs sit at their reset values; the search restarts from 10000
// on the 50th rising edge after PD falls (the master needs 50 us). After DONE the code is kept
// and PD is ignored. rst_n low: code 10000, RST high, EN low, SRCH low, CLKC low, DONE low.
//
// CLKC is the clock gated by an enable registered on the falling edge (glitch-free), so the
// comparator fires exactly on the 8th rising edge of the ramp.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       rst,
    output logic       en,
    output logic       srch,
    output logic       clkc,
    output logic       done
);
  // RST high before a ramp: short where the code has not just changed (slot 0, and slot 1, whose
  // trial B4 is the start code), long after a code step (slots 2..6).
  localparam logic [3:0] RST_SHORT   = 4'd2;
  localparam logic [3:0] RST_LONG    = 4'd6;
  localparam logic [3:0] RAMP_CYCLES = 4'd8;
  localparam logic [2:0] LAST_SLOT   = 3'd6;   // the verify ramp
  localparam logic [5:0] RESTART     = 6'd50;     // cycles from PD falling to the restart
  // The abort flag is seen low from the 3rd edge after PD falls (two-flop release), so the
  // wait counter reaches RESTART - 3 on the edge before the restart.
  localparam logic [5:0] WAIT_LAST   = RESTART - 6'd3;
  localparam logic [4:0] CODE_START  = 5'b10000;

  typedef enum logic [1:0] {
    S_IDLE,  // after reset: nothing has started
    S_RUN,   // ramp slots 0..6
    S_WAIT,  // aborted by PD, counting towards the restart
    S_DONE   // calibrated: code kept, EN low, RST high
  } state_t;

  state_t     state;
  logic [2:0] slot;      // 0 plain, 1..5 bit B(5-slot), 6 verify
  logic [3:0] step;      // edges since the slot started, 0..12
  logic [5:0] wait_cnt;  // edges seen with the abort flag low
  logic [1:0] abort_q;   // abort flag: asynchronous set by pd, synchronous release
  logic       arm;       // the next rising edge is the strobe
  logic       strobe_en; // arm, retimed on the falling edge: gates CLKC

  wire abort = abort_q[1];

  // Abort flag: set at once by PD (level or short pulse), cleared two edges after PD falls.
  always_ff @(posedge clk or negedge rst_n or posedge pd) begin
    if (!rst_n)  abort_q <= 2'b00;
    else if (pd) abort_q <= 2'b11;
    else         abort_q <= {abort_q[0], 1'b0};
  end

  // Bit under trial in slots 1..5 (one-hot, B4 first) and the next one.
  logic [4:0] cur_bit, next_bit;
  logic [3:0] rst_cycles, strobe_step;
  always_comb begin
    rst_cycles  = (slot <= 3'd1) ? RST_SHORT : RST_LONG;
    strobe_step = rst_cycles + RAMP_CYCLES;
    cur_bit  = CODE_START >> (slot - 3'd1);
    next_bit = cur_bit >> 1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      slot     <= 3'd0;
      step     <= 4'd0;
      wait_cnt <= 6'd0;
      code     <= CODE_START;
      rst      <= 1'b1;
      en       <= 1'b0;
      srch     <= 1'b0;
      done     <= 1'b0;
      arm      <= 1'b0;
    end else if (abort && state != S_DONE) begin
      // Aborted (or still held) by PD: reset values, and count from zero again.
      state    <= S_WAIT;
      slot     <= 3'd0;
      step     <= 4'd0;
      wait_cnt <= 6'd0;
      code     <= CODE_START;
      rst      <= 1'b1;
      en       <= 1'b0;
      srch     <= 1'b0;
      done     <= 1'b0;
      arm      <= 1'b0;
    end else begin
      case (state)
        S_IDLE, S_WAIT: begin
          if (state == S_IDLE || wait_cnt == WAIT_LAST) begin
            // Start slot 0: the plain ramp from 10000, RST high, EN high.
            state    <= S_RUN;
            slot     <= 3'd0;
            step     <= 4'd0;
            wait_cnt <= 6'd0;
            code     <= CODE_START;
            rst      <= 1'b1;
            en       <= 1'b1;
            srch     <= 1'b0;
          end else begin
            wait_cnt <= wait_cnt + 6'd1;
          end
        end

        S_RUN: begin
          arm <= (step == strobe_step - 4'd2);   // set on the edge before the strobe's
          if (step == rst_cycles - 4'd1) rst <= 1'b0;   // release on edge +rst_cycles
          if (step != strobe_step) begin
            step <= step + 4'd1;
          end else begin
            // The edge after the strobe: decide, then start the next slot.
            step <= 4'd0;
            rst  <= 1'b1;
            if (slot == LAST_SLOT) begin
              state <= S_DONE;
              en    <= 1'b0;
              srch  <= 1'b0;
              done  <= 1'b1;
            end else begin
              slot <= slot + 3'd1;
              if (slot == 3'd0) begin
                code <= CODE_START;          // trial B4 = the start code
                srch <= 1'b1;
              end else begin
                code <= (code & ~cur_bit) | (cmp ? cur_bit : 5'b00000) | next_bit;
                srch <= (slot != 3'd5);      // after B0: the verify ramp, no delta
              end
            end
          end
        end

        S_DONE: begin
          // Calibrated: hold everything until rst_n.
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
