* ratchop model noise, one-phase .noise of the OTA and core in each held phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include model_fixture.sp

* NOISE OUTPUT
* The outputs are held, so the noise is read as differential output current.
bnout nout 0 v = i(vop) - i(von)

.control
set wr_singlescale
set wr_vecnames
foreach case 0 3
  alter vcase dc = $case
  noise v(nout) vacvgd dec 10 10 1meg 1
  setplot previous
  wrdata noise_{$case}.txt all
end
.endc
.end
