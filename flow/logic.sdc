# Clock and port budgets of the logic (colctl, trim_ctrl)
source /opt/signoff/sdc.tcl

create_clock -name CLK -period 4.0 [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs from registers outside, launched as CLK rises
set outside [at_mean_arrival CLK]
set launched {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ni {SAE DOUT}} { lappend launched $port }
}
set_input_delay {*}$outside -max 1.0 $launched
set_input_delay {*}$outside -min 0.1 $launched

# SAE comes from the bench 1.2 ns after CLK rises at the pin, and DOUT is
# the sense latch's decision, which changes only after that strobe and is
# valid 0.2 ns before CLK falls. Both count from the CLK pin, because
# neither passes a register behind this tree.
set_input_delay -clock CLK -max 1.2 [get_ports SAE]
set_input_delay -clock CLK -min 1.2 [get_ports SAE]
set_input_delay -clock CLK -max 1.8 [get_ports DOUT]
set_input_delay -clock CLK -min 1.2 [get_ports DOUT]

# outputs settle before the next rising edge, where the next access starts
set_output_delay -clock CLK -max 0.2 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# TRIM and HALF change at the falling edge and steer the DAC, so they have
# to settle only before ZRST releases Z, at least 0.2 ns after CLK rises at
# every corner (colctl's RESET_OFF in doc/model.rst); the DAC's source
# inverters take about 0.05 ns after that. They are held to CLK's rise.
set_output_delay -clock CLK -max 0.0 [get_ports {TRIM[*] HALF}]
