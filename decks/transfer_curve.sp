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
.end
