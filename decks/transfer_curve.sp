margin-atlas transfer curve: $cell at $corner, $what
.include "$model"
.include "$netlist"
.option klu method=gear reltol=1e-3 trtol=0.15$options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0
$sources
.save $vectors
.dc $sweep

* Where Newton and both steppings fail at a sweep point, ngspice falls back on a
* transient operating point. We step it at 10 ps for 10 ns, because the default
* 100 ns step stops with "timestep too small" on SDFLx1 and DFFASRHQNx1.
.control
optran 1 1 1 10p 10n 0
.endc
.end
