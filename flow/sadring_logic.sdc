# sadring_logic constraints (ps, fF)

current_design sadring_logic

set period 2000

# clocks
create_clock -name ckl -period $period [get_ports ckl]

# FB clocks only the edge counter of the band search. Its fastest is the ring's top
# frequency (7.0 GHz) over the smallest ratio (4), far above the 500 MHz it runs at in lock.
create_clock -name fb -period 570 [get_ports fb]

set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set phase_inputs [get_ports {q[*] sgn up dn upd}]
set bus_inputs   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set analog_outputs [get_ports {d[*] b[*] bias_en ldo_en lock state[*]}]
set divider_outputs [get_ports {p[*] sync}]
set bus_outputs  [get_ports {prdata[*] pready}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {ckl fb}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 10 [all_outputs]

set_max_transition 200 [current_design]
set_max_fanout 24 [current_design]

# Phase inputs change within the TDC's range (441 ps) plus the PFD's reset and the
# samplers' delay around REF's rising edge, which comes 1000 ps after CKL's.
set_input_delay -clock ckl -max 1500 $phase_inputs
set_input_delay -clock ckl -min 550 $phase_inputs

# register port: 40 % of the period for the bus master and its wires
set_input_delay -clock ckl -max 800 $bus_inputs
set_input_delay -clock ckl -min 50 $bus_inputs
set_output_delay -clock ckl -max 800 $bus_outputs
set_output_delay -clock ckl -min 0 $bus_outputs

# The reset is released by a synchronizer on CKL elsewhere on the die.
set_input_delay -clock ckl -max 1000 [get_ports rst_n]
set_input_delay -clock ckl -min 50 [get_ports rst_n]

# DAC code, band enables and static controls settle in the analog blocks by REF's rising edge.
set_output_delay -clock ckl -max 1000 $analog_outputs
set_output_delay -clock ckl -min 0 $analog_outputs

# The divider takes P and SYNC at REF's rising edge, which is CKL's falling edge.
set_output_delay -clock ckl -clock_fall -max 100 $divider_outputs
set_output_delay -clock ckl -clock_fall -min 0 $divider_outputs

# FB's Gray count crosses into CKL through a two-flop synchronizer, and the reset's
# release reaches the FB counter from CKL. Both are bounded in place of a hold check,
# one FB period for the Gray bits' skew and one CKL period for the release.
set_max_delay 570 -from [get_clocks fb] -to [get_clocks ckl] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to [get_clocks ckl]
set_max_delay $period -from [get_clocks ckl] -to [get_clocks fb] -ignore_clock_latency
set_false_path -hold -from [get_clocks ckl] -to [get_clocks fb]
