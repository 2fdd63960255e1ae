MILAN input-referred noise from 0.5 to 40 Hz after trim

.include ../spice/milan_ladder.spice
.include ../spice/milan_core.spice
.include milan_fixture.inc

vsig sig 0 dc 0 ac 1

.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
.include trim.inc

* noise leaves its integrated plot current.
noise v(outp,outn) vsig dec 20 0.5 40
let irn_uvrms = inoise_total * 1e6
print irn_uvrms

* SPECTRUM
* For the datasheet's plot, in the run's folder.
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
