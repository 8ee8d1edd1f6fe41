# ------------------------------------------------------------------
# sequencer.sdc: phase clocks, ports and derates of the sequencer
# ------------------------------------------------------------------

current_design sequencer

set period 20.0
set slot   2.5
set high   2.4

# ------------------------------------------------------------------
# Phase clocks
# ------------------------------------------------------------------

for {set k 0} {$k < 8} {incr k} {
    set rise [expr {$k * $slot}]
    create_clock -name ph$k -period $period \
        -waveform [list $rise [expr {$rise + $high}]] [get_ports [format {ph[%d]} $k]]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------

# The phases arrive with 50 ps edges. Each select drives one bank_drive
# gate at the far end of a wire across the bank, taken as 50 fF.
set_input_transition 0.05 [get_ports ph*]
set_input_transition 0.20 [get_ports {rst_n code*}]
set_load             0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Selects
# ------------------------------------------------------------------

# Every select must settle within one slot of its own phase edge. The
# window it gates opens two slots (selw) or three slots (selr) after that
# edge, and bank_drive takes the rest.
for {set x 0} {$x < 8} {incr x} {
    set read_clock ph[expr {($x + 4) % 8}]
    set write_bits {}
    set read_bits  {}
    for {set y 0} {$y < 8} {incr y} {
        lappend write_bits [get_ports [format {selw[%d]} [expr {8 * $x + $y}]]]
        lappend read_bits  [get_ports [format {selr[%d]} [expr {8 * $x + $y}]]]
    }
    set_output_delay -clock ph$x        -max [expr {$period - $slot}] $write_bits
    set_output_delay -clock ph$x        -min 0.0                      $write_bits
    set_output_delay -clock $read_clock -max [expr {$period - $slot}] $read_bits
    set_output_delay -clock $read_clock -min 0.0                      $read_bits
}

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------

# rst_n is released at any phase. Only bit 0 of a write pointer has a new
# value at release, so a missed edge starts that path one frame later and
# never corrupts it. The bound of one slot keeps the reset tree shorter
# than a phase step.
set_max_delay $slot -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# code is quasi-static and not synchronised to the phases, and a change
# next to ph[x+4] loads one wrong read pointer for a frame. The bound of
# one frame has every path read with the new code by its second read
# edge after the change.
set_max_delay $period -ignore_clock_latency -from [get_ports {code*}]
set_false_path -hold -from [get_ports {code*}]
