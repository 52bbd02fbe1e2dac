current_design lna_ctrl

# bench clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# latch_clk is clk gated by the fire register and is timed as a clock forwarded to the latch: a generated clock
# on its port, inverted because it rises on the falling edge of clk, from which the latch decision on cmp counts
create_generated_clock -name latch_clk -source [get_ports clk] -combinational -invert [get_ports latch_clk]

# kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_outputs [get_ports {code[*] half pre_en steer[*] done}]

set_input_delay {*}$outside -max 20 [get_ports {gain[*]}]
set_input_delay {*}$outside -min 0 [get_ports {gain[*]}]
set_output_delay {*}$outside -max 20 $data_outputs
set_output_delay {*}$outside -min 0 $data_outputs

# the latch decides and passes its sr stage and a kit buffer within 20 ns of its clock, which leaves 30 ns of
# the low phase of clk to the sar registers
set_input_delay -clock latch_clk -max 20 [get_ports cmp]
set_input_delay -clock latch_clk -min 0 [get_ports cmp]

# en and rst_n reach only the asynchronous clears, and en_sync resynchronises the release, so both get a bound
# of 10 ns to every clear pin in place of a recovery check in one cycle, and no removal check
set_input_delay {*}$outside 0 [get_ports {en rst_n}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# clock gate of latch_clk
proc latch_clock_gate {} {
    set net [get_nets latch_clk]
    for {set depth 0} {$depth < 8} {incr depth} {
        set cell [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} break
        set net [get_nets -of_objects $inputs]
    }
    set clocked {}
    set enables {}
    foreach pin $inputs {
        if {[llength [get_property $pin clocks]]} { lappend clocked $pin } else { lappend enables $pin }
    }
    if {[llength $clocked] != 1 || [llength $enables] != 1} {
        error "latch_clk: no gate with one clock and one enable input behind its buffers"
    }
    return [list {*}$clocked {*}$enables]
}
lassign [latch_clock_gate] gate_clock gate_enable

# synthesis maps the gate to a cell with an inverted input (nor2b_1 here), which gets no inferred gating check.
# fire must change only after the rising edge of clk has reached the gate, or latch_clk glitches, so a data check
# holds it there and its hold multicycle puts both on the same edge. its setup to the falling edge has half a
# period and is not checked.
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0
set_multicycle_path -hold -1 -through $gate_enable
