# ---------------------------------------------------------------------------
# esvio_port4.sdc  port timing against a 40 MHz virtual clock
# ---------------------------------------------------------------------------

set period 25.0
create_clock -name vclk -period $period

set_input_delay  5.0 -clock vclk [all_inputs]
set_output_delay 5.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell esvio_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
