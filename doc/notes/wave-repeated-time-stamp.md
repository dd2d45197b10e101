# The amp bench failed on a repeated time stamp

With tighter integration settings the `amp` bench at tt_27C_1v80 (sign-off run, schematic) stopped in its post-processing with "time is not increasing". The waveform file held two rows at 1.0425020000e-03 s whose values differed by 2.7e-11 V. ngspice had taken two points closer together than the 11 digits that wrdata prints, and the reader refused any time that did not increase.

Fix: the reader drops a repeated time stamp when the values of its row agree with the previous row to within a millionth of each column's span. It still fails on a repeat with other values and on a step back in time.
