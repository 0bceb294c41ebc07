# nyaqc_gatectl timing constraints for the OpenROAD flow (flow/config.mk; make flow).
# Times in ns, as the ihp-sg13g2 Liberty files.
current_design nyaqc_gatectl

# clk: the 250 MHz bench clock (specification). The flow's synthesis reads its period from the
# first "set clk_period" of this file, so it stays the first.
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# det_l: the channel's event output. Each rising edge advances a 3-bit Gray counter clocked by
# det_l (the toggle flop of architecture.md, generalised to three bits: rtl/nyaqc_gatectl.sv), so
# det_l is a clock of its own. Its fastest train: the analog path passes pulses and gaps of at
# least 0.5 ns (architecture.md, nyaqc_lsdown), so rising edges at least 1 ns apart, 0.5 ns high.
create_clock -name det_clk -period 1.0 -waveform {0 0.5} [get_ports det_l]

# Inputs and outputs: the controller sits beside the chip's logic in the clk domain, which keeps
# half of each cycle: inputs arrive 2 ns after clk rises, outputs are taken 2 ns before the next
# rise. The testbench's netlist run drives inputs 2.1 ns after a rising edge and reads outputs
# 2.1 ns after it (tests/gatectl/nyaqc_gatectl_tb.sv), inside these budgets.
# rst_n is asserted asynchronously and released by the chip's reset logic in the clk domain: its
# delay is timed as recovery and removal at the clk flops.
set io_delay [expr {$clk_period * 0.5}]
set clk_inputs [list [get_ports rst_n] [get_ports trig] [get_ports {delay[*]}] [get_ports {width[*]}]]
set_input_delay  $io_delay -clock clk $clk_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# ---- det_l -> clk: the Gray count into the two-flop synchroniser (DR4) ----
# The two clocks have no fixed phase, so the default clock-to-clock check is replaced by the
# crossing's own requirement: the Gray count may change every 1 ns (det_clk's period), and the
# synchroniser reads a valid count (the old one or the new one) only while the delays of the
# three bits from det_l to sync1 differ by less than that. set_max_delay bounds each bit's path
# to 1 ns from its launching det_l edge, clock latencies ignored, so their skew is below 1 ns.
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks det_clk] -to [get_clocks clk]
# Hold on this crossing is no requirement: a clk edge may fall at any phase of det_l, and the
# first synchroniser flop is allowed to go metastable (the second resolves it). This excludes
# only the hold check of the three det_gray -> sync1 paths; their setup side is bounded above.
set_false_path -hold -from [get_clocks det_clk] -to [get_clocks clk]

# ---- rst_n -> the det_l domain: the Gray counter's asynchronous reset ----
# rst_n is timed against clk (above), but the Gray counter is clocked by det_l. Its release must
# reach the counter within one clk cycle, before any window can open (a window opens at least
# 3 cycles after a trig, which comes after the release). The set_input_delay above gives this
# path its start; without it check_setup reports it unconstrained (kit notes).
set_max_delay $clk_period -from [get_ports rst_n] -to [get_clocks det_clk]
# Removal against det_l has no edge to meet: while rst_n is low and for at least 3 cycles after
# it rises, arm is low, so the channel is gated and makes no event (DR3), and det_l stays still.
set_false_path -hold -from [get_ports rst_n] -to [get_clocks det_clk]
