# Gated clock held high in power-down

The clock-gate latch of the sequencing logic had no reset. With EN falling while CLK was high and CLK then stopped high, the flip-flops cleared but the latch stayed opaque with its 1, so ck stayed high in power-down. A deck of the logic alone (`ctrl` bench, transistor netlist of the first-cut RTL, tt_27C_1v80) gave 1.8 V on ck after EN fell.

Fix: the latch clears while EN or rdy is low, with the flip-flops. Yosys maps it as a plain latch that is transparent with a data input of 0 while go is low. The own row ctrl_ck_stopped_high holds ck under 0.18 V after EN falls with CLK stopped high, and reads 13 nV to 106 nV at the three corners (sign-off run).
