# Skirl start-up logic constraints

# The ASAP7 libraries are in ps and fF, so every time and load below is too.
current_design skirl_logic

# Fail on a pattern that matches the wrong number of pins, so that a renamed register is never left
# unconstrained.
proc skirl_pins {pattern count} {
  set pins [get_pins $pattern]
  if {[llength $pins] != $count} {
    error "constraint.sdc: $pattern matches [llength $pins] pins, expected $count"
  }
  return $pins
}

# Define the clocks
# fcount is set at 1.1 times a quarter of 12.60 GHz, and fdiv at 1.1 times that frequency over the
# smallest N of 12, both rounded down. 12.60 GHz was the ring's highest frequency at ff (band 0 on the
# clamp) before its stages were doubled for the duty cycle; the present ring reaches 9.95 GHz there,
# so both clocks are kept at the faster rate, which still closes.
set ref_period 4000
set fcount_period 288
set fdiv_period 865
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fcount -period $fcount_period [get_ports fcount]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Budget half a reference cycle outside the block
# The APB master and the partners' ready gate sit elsewhere on the die, and the analog controls must
# settle before the next rising edge, on which the divider leaves reset. The minimum of 0 leaves
# every hold budget to this block.
set ref_inputs [list {*}[get_ports {psel penable pwrite paddr* pwdata*}] [get_ports sync_in]]
set_input_delay -clock ref_clk -max [expr {$ref_period / 2}] $ref_inputs
set_input_delay -clock ref_clk -min 0 $ref_inputs
set ref_outputs [get_ports {prdata* pready pslverr ready enable cal precharge regcode* fine* band* \
                            trim* na* nb* div_rst_n}]
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# Leave the asynchronous reset untimed
# rst_n reaches the ref_clk registers only through the reset synchroniser, whose release is timed
# from its second flop. The fcount and fdiv registers (the counters and the watchdog) leave reset at
# zero, where the first edge changes at most one bit of each count, so a release near their edge
# only delays a count by one cycle.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Bound the Gray counts to one period of their own clock
# A Gray count changes one bit an edge, so a sample is exact while every bit reaches its first
# synchroniser stage within one launching period. The hold check is cut because the two clocks are
# unrelated.
set fcount_gray [skirl_pins {frequency_counter.gray_synchronizer.first.data_out*/D} 12]
set_max_delay -ignore_clock_latency -from [get_clocks fcount] -to $fcount_gray $fcount_period
set_false_path -hold -from [get_clocks fcount] -to $fcount_gray
set fdiv_gray [skirl_pins {edge_synchronizer.gray_synchronizer.first.data_out*/D} 3]
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to $fdiv_gray $fdiv_period
set_false_path -hold -from [get_clocks fdiv] -to $fdiv_gray

# Bound the watchdog's single bits to one fcount period
# ref_clk itself is sampled by a two-flop synchroniser on fcount, and the trip level and toggle each
# cross to ref_clk through two flops, so only their delay matters. One fcount period keeps the
# watchdog's latency as counted in its design.
set watchdog_bits [list {*}[skirl_pins {reference_watchdog.ref_synchronizer.first.data_out*/D} 1] \
                        {*}[skirl_pins {reference_watchdog.level_synchronizer.first.data_out*/D} 1] \
                        {*}[skirl_pins {reference_watchdog.toggle_synchronizer.first.data_out*/D} 1]]
set_max_delay -ignore_clock_latency -from [get_clocks {ref_clk fcount}] -to $watchdog_bits $fcount_period
set_false_path -hold -from [get_clocks {ref_clk fcount}] -to $watchdog_bits

# Leave the watchdog's asynchronous set untimed
# The trip sets the hold flop only after ref_clk has stopped, and the flop's D input stays high until
# the synchronised trip level has fallen, so the release of the set never meets a clock edge that
# would change the flop.
set_false_path -from [get_clocks fcount] -to [skirl_pins {reference_watchdog.hold*/SETN} 1]
