current_design flebo_ctrl

# Times in ps and loads in fF, as the ASAP7 libraries give them.

# Every exception names its cells, and a pattern that matches nothing stops
# the flow, so a renamed register can never drop a constraint.
proc registers { pattern } {
  set found [get_cells $pattern]
  if { [llength $found] == 0 } {
    error "flebo_ctrl.sdc: no register matches $pattern"
  }
  return $found
}

# CLOCKS
# The tap is j3 of the divide-by-8 tap, so it runs at an eighth of the DCO.
# Its period is set by the highest DCO frequency that the logic must count,
# the top band at the fast corner, which a band search can visit.
set ref_period   4000
set dco_max_ghz  6.4
set tap_period   [expr {round(8000.0 / $dco_max_ghz)}]
set output_cycle [expr {1000.0 / $dco_max_ghz}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_tap -period $tap_period [get_ports clk_tap]

# Every delay 5 % slow on late paths and 5 % fast on early ones, clock trees
# included, at both library corners.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# PORTS
set io_share 0.2

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# The detector's retiming flop changes up on the falling reference edge, so
# up gets half a cycle less an allowance for that flop and its wire.
set up_delay 100
set_input_delay $up_delay -clock clk_ref -clock_fall [get_ports up]
set_input_delay [expr {$io_share * $ref_period}] -clock clk_ref \
  [get_ports {reg_write reg_addr[*] reg_wdata[*]}]

# The reset and the Johnson state are asynchronous to both clocks. They get a
# delay only so that any path from them that the exceptions below do not name
# is still timed.
set_input_delay 0 -clock clk_ref [get_ports {rst_n j[*]}]

# Codes and register reads land early in the reference cycle, and the dither
# bit and the gate enable early in the tap cycle.
set_output_delay [expr {$io_share * $ref_period}] -clock clk_ref \
  [get_ports {ct[*] fc[*] pp[*] p[*] s restart reg_rdata[*]}]
set_output_delay [expr {$io_share * $tap_period}] -clock clk_tap [get_ports {dith en_gate}]

# bias_en, dco_en, locked, fail and no_reference are levels that hold for many
# cycles and are read asynchronously, so they get no output delay.

# RESET
# rst_n is asserted asynchronously and released through the two-flop
# synchroniser of each domain. The reference toggle of the watchdog takes the
# raw reset and is itself synchronised into the tap domain.
set_false_path -from [get_ports rst_n] -to [registers {ref_reset_sync* tap_reset_sync* watchdog.ref_half*}]

# The tap reset also holds the divider restart, a level during reset.
set_false_path -from [registers tap_reset_sync*] -to [get_ports restart]

# REFERENCE TO TAP SYNCHRONISERS
set_false_path -from [registers watchdog.ref_half*] -to [registers watchdog.half_sync\[0\]*]
set_false_path -from [registers {watchdog.locked$*}] -to [registers watchdog.locked_sync\[0\]*]
set_false_path -from [registers control.dither_enable*] -to [registers dither.enable_sync\[0\]*]
set_false_path -from [registers control.gate_request*] -to [registers gate.request_meta*]

# TAP TO REFERENCE SYNCHRONISERS
set_false_path -from [registers gate.en_gate*] -to [registers gate.open_meta*]

# no_reference sets freeze and clears the lock flag asynchronously, and freeze
# is released through its own two flops on the reference clock. The lock
# flag's clear can end at any time, but its D input is held low by freeze for
# two more reference edges, so the release never meets a change.
set_false_path -from [registers watchdog.no_reference*] -to [registers {watchdog.freeze_sync* watchdog.locked$*}]

# The flags of STATUS come straight from tap flops and the reader synchronises
# them, as the register map states.
set_false_path -from [get_clocks clk_tap] -to [get_ports {reg_rdata[*]}]

# FREQUENCY COUNTER
# A tap counter is used only when the sampled Johnson state shows it has been
# at rest for two output cycles. It must therefore reach its sample flop within
# two output cycles of its tap edge, tap clock tree included. The max delay
# also credits the reference tree in front of the sample flops, which the
# j_sample flops share, so read the routed path without that credit too. The
# next count comes three output cycles after the last phase that reads it, so
# hold cannot fail and is not checked across the clocks.
set count_budget [expr {2.0 * $output_cycle}]

set_false_path -from [get_ports {j[*]}] -to [registers counter.j_sample*]
set_max_delay $count_budget -from [registers counter.rise_count*] -to [registers counter.rise_sample*]
set_max_delay $count_budget -from [registers counter.fall_count*] -to [registers counter.fall_sample*]
set_false_path -hold -from [registers counter.rise_count*] -to [registers counter.rise_sample*]
set_false_path -hold -from [registers counter.fall_count*] -to [registers counter.fall_sample*]

# DITHER
# fine[2:0] enters the tap domain through one sample flop without a
# synchroniser. A tap edge that meets a change takes one mixed word, which
# costs less than one fine cell for one tap cycle only if every bit settles
# within a tap period.
set_max_delay $tap_period -ignore_clock_latency -from [registers filter.fine*] \
  -to [registers dither.fine_sample*]
set_false_path -hold -from [registers filter.fine*] -to [registers dither.fine_sample*]
