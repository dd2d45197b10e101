# The model's block deck lost its .ac points and its noise run

Two ngspice behaviours met while writing the model's block deck (`bench/model_block.sp`, tt_27C_1v80, scratch runs without mismatch):

- `ac lin 2 50 100k` gave one point, at 50 Hz, where two were asked for. `ac dec 1 1k 100k` gave the three decade points. The deck now sweeps `dec 10` from 10 Hz to 100 kHz and the model interpolates on log frequency, so no point depends on how a linear sweep is counted.
- A `save` list of the branch currents and nodes that the .ac runs need made the .noise run stop with "no data saved for Noise analysis". The deck now saves everything plus the tail device's current, which the bias check reads.
