* ratchop model noise, one-phase .noise of the OTA and core in each held phase, and of Rb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include model_held.sp

* NOISE OUTPUT
* The outputs are held, so the noise is read as differential output current.
bnout nout 0 v = i(vop) - i(von)

* BIAS RESISTOR NOISE
* The held virtual grounds take the noise current of the Rb strings, whose
* distributed capacitance raises it near the chopping harmonics.
bnvg nvg 0 v = i(vmvgp) - i(vmvgn)

.control
set wr_singlescale
set wr_vecnames
foreach case 0 3
  alter vcase dc = $case
  noise v(nout) vacvgd dec 10 10 1meg 1
  setplot previous
  wrdata noise_{$case}.txt all
end
alter vcase dc = 0
noise v(nvg) vacvgd dec 10 10 1meg 1
setplot previous
wrdata noise_vg.txt all
.endc
.end
