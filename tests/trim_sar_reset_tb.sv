// trim_sar_reset_tb: the Icarus reset test of the trim search (rtl/trim_sar.sv; specification,
// "The check": "passes a reset test in Icarus that fails on any unknown output"). Bench code: not
// synthesisable.
//
// Run (tests/logic.sh reset does this in $SIGNOFF_DIR):
//   iverilog -g2012 -o reset.vvp rtl/trim_sar.sv tests/trim_sar_reset_tb.sv && vvp -n reset.vvp
// Nine power-up scenarios run side by side, each on its own trim_sar. In each, the inputs start
// as a power-up leaves them (X or Z), rst_n is pulled low, and from 1 ns after rst_n's fall (or
// after its release, where rst_n is low from time 0 and never falls) every output (code, fine, rst,
// en, srch, clkc, done) must be 0 or 1: checked on every change of an output and every 50 ns, through
// the search and 20 us past DONE's edge. CMP stays unknown until CLKC's first rise (the
// comparator's latch holds its power-up state until the first strobe), then takes the bits of a
// fixed pattern at each strobe. Each output that is ever unknown after that counts once in its
// scenario and is printed with the time it was first seen; the run ends at a fixed time and
// prints "unknowns = N", the sum over the scenarios.
// TRK (the tracking strobe, asynchronous to CLK) starts as the other inputs do (X, or Z in
// z_inputs), then toggles on its own: from 1.55 us (before every scenario's rst_n release) high for
// 4.3 us and low for 7.1 us, so it moves during the reset, around the release, through the search,
// and after DONE, where each of its rising edges starts a tracking event (until the run ends).
//
// Scenarios (times in us):
//   0 x_inputs        clk, pd, cmp, rst_n X from 0; rst_n low at 2 while clk, pd stay X; clk
//                     starts at 5, pd low at 5.2; rst_n released at 8.2
//   1 z_inputs        the same with every input Z (floating pins)
//   2 x_clock_pulses  rst_n X then low at 1; clk toggles between 0 and X during the reset, pd Z
//                     until 6.2; rst_n released at 8.2 with the clock running
//   3 pd_x_clk_run    clk running from 0; rst_n and pd X until rst_n falls at 1.2 and pd Z
//                     through the reset, low from 4.2; cmp Z; rst_n released at 6.2
//   4 pd_high         X inputs; rst_n low at 1.2; pd high from 2.2 through the release at 6.2
//                     until 30.2, so the search starts 50 cycles later
//   5 rstn_low_at_0   rst_n low from time 0 (no falling edge), clk Z until 3 then running, pd and
//                     cmp X; checked from the release at 6.2
//   6 rstn_glitch     a clean start, then rst_n low for 50 ns in the middle of the search, with
//                     cmp driven X during the glitch; checked from the first fall at 1.2
//   7 clock_late      X inputs; clk low from 1 with no edge through the reset (rst_n low at 1.2,
//                     pd low at 2, released at 4.2); the clock starts at 6
//   8 pd_after_done   a clean start (rst_n low at 1.2, released at 4.2), then PD X from 100 to
//                     100.3 (a floating pin in DONE), high to 103.2 and again from 130.2 to 130.6
//                     (a pulse shorter than a period): the wait of 50 edges after PD before a TRK
//                     edge is taken (issue 16, R40) starts from an unknown PD and restarts, with
//                     TRK toggling through it and events after it
`timescale 1ns / 1ps

module trim_sar_reset_scenario #(parameter integer ID = 0) ();
  localparam realtime TCLK = 1000.0;

  logic       clk, rst_n, pd, cmp, trk;
  logic [4:0] code;
  logic [2:0] fine;
  logic       rst, en, srch, clkc, done;
  trim_sar dut (.clk, .rst_n, .pd, .cmp, .trk, .code, .fine, .rst, .en, .srch, .clkc, .done);

  // TRK: unknown (Z in z_inputs) until 1.55 us, then high 4.3 us, low 7.1 us, to the end.
  initial begin
    trk = (ID == 1) ? 1'bz : 1'bx;
    #1550;
    forever begin
      trk = 1'b1;
      #4300 trk = 1'b0;
      #7100;
    end
  end

  string   name;
  logic    armed = 1'b0;
  logic    clk_run = 1'b0;               // the clock generator toggles clk when set
  logic    clk_x = 1'b0;                 // the clock toggles between 0 and X
  integer  unknowns = 0;                 // outputs found unknown after arming, each counted once
  logic [6:0] seen = 7'b0;               // code, fine, rst, en, srch, clkc, done
  realtime t_done = -1.0;
  logic    pattern_bit;
  logic [7:0] lfsr = 8'hA5;              // fixed pattern of CMP decisions

  function automatic logic is_x(input logic [4:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic check(input string when_);
    logic [6:0] bad;
    string      out, val;
    bad = {is_x(code), is_x({2'b0, fine}), is_x({4'b0, rst}), is_x({4'b0, en}), is_x({4'b0, srch}),
           is_x({4'b0, clkc}), is_x({4'b0, done})};
    for (int i = 6; i >= 0; i--) begin
      if (bad[i] && !seen[i]) begin
        seen[i] = 1'b1;
        unknowns = unknowns + 1;
        trim_sar_reset_tb.unknowns_total = trim_sar_reset_tb.unknowns_total + 1;
        case (i)
          6: begin out = "code"; val = $sformatf("%b", code); end
          5: begin out = "fine"; val = $sformatf("%b", fine); end
          4: begin out = "rst";  val = $sformatf("%b", rst);  end
          3: begin out = "en";   val = $sformatf("%b", en);   end
          2: begin out = "srch"; val = $sformatf("%b", srch); end
          1: begin out = "clkc"; val = $sformatf("%b", clkc); end
          default: begin out = "done"; val = $sformatf("%b", done); end
        endcase
        $display("UNKNOWN %s: %s is %s at %0.3f us (%s)", name, out, val, $realtime / 1000.0, when_);
      end
    end
  endtask

  // Clock: rising edges at 0.5 us + k us while clk_run is set (0 and X with clk_x).
  initial forever begin
    #(TCLK / 2);
    if (clk_run) clk = clk_x ? 1'bx : 1'b1;
    #(TCLK / 2);
    if (clk_run) clk = 1'b0;
  end

  always @(code or fine or rst or en or srch or clkc or done) if (armed) check("output changed");
  initial forever begin
    #50;
    if (armed) check("periodic");
  end
  always @(posedge done) if (armed && t_done < 0) begin
    t_done = $realtime;
    trim_sar_reset_tb.dones = trim_sar_reset_tb.dones + 1;
  end

  // The comparator: unknown until the first strobe, then a fixed pattern.
  always @(posedge clkc) begin
    if (armed && clkc === 1'b1) begin
      lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
      cmp  <= lfsr[0];
    end
  end

  task automatic arm_after_fall();
    @(negedge rst_n);
    #1;
    armed = 1'b1;
    check("1 ns after rst_n fell");
  endtask

  initial begin
    case (ID)
      0: begin
        name = "x_inputs";
        {clk, rst_n, pd, cmp} = 4'bxxxx;
        fork arm_after_fall(); join_none
        #2000 rst_n = 1'b0;
        #3000 clk_run = 1'b1; clk = 1'b0;
        #200 pd = 1'b0;
        #3000 rst_n = 1'b1;
      end
      1: begin
        name = "z_inputs";
        {clk, rst_n, pd, cmp} = 4'bzzzz;
        fork arm_after_fall(); join_none
        #2000 rst_n = 1'b0;
        #3000 clk_run = 1'b1; clk = 1'b0;
        #200 pd = 1'b0;
        #3000 rst_n = 1'b1;
      end
      2: begin
        name = "x_clock_pulses";
        {clk, rst_n, pd, cmp} = 4'bxxzx;
        fork arm_after_fall(); join_none
        clk_x = 1'b1; clk_run = 1'b1;
        #1000 rst_n = 1'b0;
        #5200 pd = 1'b0;
        clk_x = 1'b0;
        #2000 rst_n = 1'b1;
      end
      3: begin
        name = "pd_x_clk_run";
        clk = 1'b0; clk_run = 1'b1;
        {rst_n, pd, cmp} = 3'bxxz;
        fork arm_after_fall(); join_none
        #1200 rst_n = 1'b0; pd = 1'bz;
        #3000 pd = 1'b0;
        #2000 rst_n = 1'b1;
      end
      4: begin
        name = "pd_high";
        {clk, rst_n, pd, cmp} = 4'bxxxx;
        fork arm_after_fall(); join_none
        #1200 rst_n = 1'b0;
        #1000 pd = 1'b1;
        #800 clk = 1'b0; clk_run = 1'b1;
        #3200 rst_n = 1'b1;
        #24000 pd = 1'b0;
      end
      5: begin
        name = "rstn_low_at_0";
        rst_n = 1'b0;
        {clk, pd, cmp} = 3'bzxx;
        #3000 clk = 1'b0; clk_run = 1'b1;
        #200 pd = 1'b0;
        #3000 rst_n = 1'b1;
        #1 armed = 1'b1;
        check("1 ns after rst_n's release");
      end
      6: begin
        name = "rstn_glitch";
        {clk, rst_n, pd, cmp} = 4'bxxxx;
        fork arm_after_fall(); join_none
        #1200 rst_n = 1'b0;
        #800 clk = 1'b0; clk_run = 1'b1;
        pd = 1'b0;
        #2200 rst_n = 1'b1;
        #40000 rst_n = 1'b0; cmp = 1'bx;
        #50 rst_n = 1'b1;
        #400 cmp = 1'b0;
      end
      7: begin
        name = "clock_late";
        {clk, rst_n, pd, cmp} = 4'bxxxx;
        fork arm_after_fall(); join_none
        #1000 clk = 1'b0;
        #200 rst_n = 1'b0;
        #800 pd = 1'b0;
        #2200 rst_n = 1'b1;
        #1800 clk_run = 1'b1;
      end
      8: begin
        name = "pd_after_done";
        {clk, rst_n, pd, cmp} = 4'bxxxx;
        fork arm_after_fall(); join_none
        #1200 rst_n = 1'b0;
        #800 clk = 1'b0; clk_run = 1'b1;
        pd = 1'b0;
        #2200 rst_n = 1'b1;
        #95800 pd = 1'bx;
        #300 pd = 1'b1;
        #2900 pd = 1'b0;
        #27000 pd = 1'b1;
        #400 pd = 1'b0;
      end
      default: $fatal(1, "trim_sar_reset_tb: no scenario %0d", ID);
    endcase
  end
endmodule

module trim_sar_reset_tb;
  localparam integer  N = 9;
  localparam realtime END_NS = 200000.0;   // every scenario's DONE lies before 160 us

  genvar g;
  for (g = 0; g < N; g++) begin : sc
    trim_sar_reset_scenario #(.ID(g)) s ();
  end

  // Each scenario adds to these (upward references from trim_sar_reset_scenario).
  integer unknowns_total = 0;
  integer dones = 0;
  initial begin
    #(END_NS);
    $display("scenarios = %0d", N);
    $display("scenarios_without_done = %0d", N - dones);
    $display("unknowns = %0d", unknowns_total);
    $finish;
  end
endmodule
