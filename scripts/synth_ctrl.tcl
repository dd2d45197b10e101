set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set root [file dirname [file dirname [file normalize [info script]]]]

# Cells with extra supply pins (lpflow) or no transistor function (probe,
# spare cell) cannot be simulated as plain kit subcircuits.
set dont_use {-dont_use *__lpflow_* -dont_use *__probe_* -dont_use *__macro_* -dont_use *__decap* -dont_use *__fill*}

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/ratchop_ctrl.sv
yosys hierarchy -check -top ratchop_ctrl
yosys synth -top ratchop_ctrl -flatten

# MAP TO SKY130_FD_SC_HD
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert -mapped
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr $::env(CTRL_NETLIST)
