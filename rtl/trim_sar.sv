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
// master needs 50 us). After DONE the code is kept and PD is ignored. rst_n low: code 10000, RST
// high, EN low, SRCH low, CLKC low, DONE low.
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
  localparam logic [3:0] RST_CYCLES  = 4'd6;    // RST high before each ramp
  localparam logic [3:0] RAMP_CYCLES = 4'd8;    // release to strobe
  localparam logic [3:0] STROBE_STEP = RST_CYCLES + RAMP_CYCLES;
  localparam logic [2:0] LAST_SLOT   = 3'd5;    // the verify ramp
  localparam logic [5:0] RESTART     = 6'd50;   // cycles from PD falling to the restart
  // The abort flag is seen low from the 3rd edge after PD falls (two-flop release), so the
  // wait counter reaches RESTART - 3 on the edge before the restart.
  localparam logic [5:0] WAIT_LAST   = RESTART - 6'd3;
  localparam logic [4:0] CODE_START  = 5'b10000;

  typedef enum logic [1:0] {
    S_IDLE,  // after reset: nothing has started
    S_RUN,   // ramp slots 0..5
    S_WAIT,  // aborted by PD, counting towards the restart
    S_DONE   // calibrated: code kept, EN low, RST high
  } state_t;

  state_t     state;
  logic [2:0] slot;      // 0..4 trial of bit B(4-slot), 5 verify
  logic [3:0] step;      // edges since the slot started, 0..14
  logic [5:0] wait_cnt;  // edges seen with the abort flag low
  logic [1:0] abort_q;   // abort flag: asynchronous set by pd, synchronous release
  logic       arm;       // the next rising edge is the strobe
  logic       strobe_en; // arm, retimed on the falling edge: gates CLKC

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
