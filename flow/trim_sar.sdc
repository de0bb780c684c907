# trim_sar.sdc: timing constraints of trim_sar (rtl/trim_sar.sv), Gwadder's trim logic, for the
# stock OpenROAD flow on sky130_fd_sc_hd (flow/config.mk) and for flow/sta.tcl.
# Units of the kit's Liberty: ns, pF.
#
# What is timed:
#   - every register to register path on CLK (1 MHz), both edges (strobe_en is a falling-edge
#     register);
#   - the clock gate of CLKC: CLKC is a combinational generated clock at the gate's output, and
#     the gate's enable is held to clk's low phase at the gate (a data check);
#   - CMP into the decision registers, launched by CLKC's rising edge (the comparator's strobe);
#   - RST_N's release: recovery and removal at every register it clears (its assertion is
#     asynchronous: not held to the outputs' budget);
#   - the outputs to the analog side, against CLK.
# What is not: PD and TRK (false paths; see below; check_setup lists them as inputs with no delay) and the
# port CLKC itself (a clock, no output delay).

current_design trim_sar

# CLK: the 1 MHz system clock (architecture.md, Operation).
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and skew outside the block.
set_clock_uncertainty 0.1 [get_clocks clk]

# CLKC = clk & strobe_en: clk gated by an enable registered on clk's falling edge (glitch-free: the
# enable changes only while clk is low). A combinational generated clock on the gate's output, its
# edges on clk's; the gate is the cell that drives the net of port clkc as synthesis leaves it
# (the flow writes the pin by name into its own SDC from synthesis on, before any port buffer).
set clkc_gate [get_pins -of_objects [get_nets clkc] -filter "direction == output"]
create_generated_clock -name clkc -source [get_ports clk] -combinational $clkc_gate
set_clock_uncertainty 0.1 [get_clocks clkc]

# The clock gate's own check (CLKC without glitches): the enable, launched on clk's falling edge,
# must change after clk has fallen at the gate (hold, on that same falling edge) and settle before
# clk rises again at the gate (setup, on the next rising edge). OpenSTA infers no clock gating check
# on a gate whose output reaches only a port, so it is a data check from the gate's clock pin (the
# input in clk's network) to its enable pin (the other input).
set clkc_cell [get_cells -of_objects $clkc_gate]
foreach pin [get_pins -of_objects $clkc_cell -filter "direction == input"] {
  if {[llength [get_property $pin clocks]] > 0} { set clkc_ck $pin } else { set clkc_en $pin }
}
set_data_check -rise_from $clkc_ck -to $clkc_en -setup 0.0
set_data_check -fall_from $clkc_ck -to $clkc_en -hold 0.0
# OpenSTA takes a data check as zero-cycle (setup against the reference edge before the launch):
# a setup multicycle of 1 moves it to the rising edge after the launching fall, and a hold
# multicycle of -1 keeps the hold reference on the launching falling edge itself.
set_multicycle_path 1 -setup -to $clkc_en
set_multicycle_path -1 -hold -to $clkc_en

# Drivers and loads of the analog side.
# Inputs: CLK from the system's clock buffer, CMP from the comparator's SR latch, RST_N, PD and TRK
# from the system's logic: each about an inverter of strength 2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# Outputs: the trim switches' inverters (B4..B0, SRCH), the ramp's EN inverter (W 2 x L 2, ~35 fF),
# its reset switch, the comparator's tail and precharge gates (CLKC, ~25 fF): 50 fF each with wire.
set_load 0.05 [all_outputs]

# CMP: the comparator decides on CLKC's rising edge (the 8th ramp edge) and its latch holds the
# decision for the whole clock; trim_sar takes it on CLK's next rising edge, one period later.
# Budget: the decision is at CMP within 300 ns of the strobe (StrongARM ~25 ns, the rest for a
# slow decision near threshold), and not earlier than 2 ns after it.
set_input_delay -clock clkc -max 300.0 [get_ports cmp]
set_input_delay -clock clkc -min 2.0 [get_ports cmp]

# RST_N: asserted asynchronously at any time (reset-to-Q arcs timed into the outputs below), and
# released synchronously: from a register on CLK's falling edge, as the cal bench does (half a
# period after an edge). Release at the pin 1 to 100 ns after that edge: recovery and removal
# are checked at every register it clears. trim_sar has no synchroniser of its own on RST_N.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports rst_n]
# RST_N's assertion reaches the outputs through the registers' reset-to-Q arcs whenever it comes:
# the analog side takes reset values at any time, so those paths are not held to the outputs' budget.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# PD: asynchronous at any time. It only sets the two abort flags (abort_q) asynchronously, and its
# release is synchronous: the first flag may miss recovery and resolve within the cycle, the second
# takes it one edge later (its D is the first flag, still high on that edge), and only the second
# reaches the state machine, on CLK. A flag set mid-cycle reaches the state registers through the
# set-to-Q arc; every one of them takes the abort values again on the next edge, with the flag
# still high (it stays high two edges after PD falls). So no path from PD is timed.
set_false_path -from [get_ports pd]

# TRK: the sensor's frame-boundary strobe, asynchronous to CLK. It reaches only the first flop of a
# two-flop synchroniser (trk_q[0], then trk_q[1]; trk_q[2] detects the edge on CLK): the first flop
# may go metastable and has a whole period to resolve before the second takes it. No path from TRK
# is timed.
set_false_path -from [get_ports trk]

# Outputs: B4..B0 (code), F2..F0 (fine, tracking's fine code), RST, EN, SRCH, DONE are levels for the
# analog side, changed on CLK's rising edge. Budget: at the pin within 10 ns of the edge, so that RST's
# release and CLKC's strobe keep the 8 us ramp within 10 ns (0.125% of the slope); no hold need on the
# analog side.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] \
    [get_ports {code[*] fine[*] rst en srch done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] fine[*] rst en srch done}]

# 5% derate on cell and net delays, early and late (specification, The check).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
