* Tusra noise: charge-transfer output noise from .noise, referred to the input with the sampled kT/C
.include benches/frozen_fixture.spice
.include benches/frozen_followers.spice
.include benches/frozen_levels.spice
.option method=gear

.control
set num_threads=1
* worst code for the battery capacitors' share
alterparam code = 6
reset
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 100k 10g
* the integrated noise is the current plot after the analysis
echo "noise output_rms $&onoise_total"
.endc
.end
