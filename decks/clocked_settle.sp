margin-atlas clocked start: $cell at $corner, $state
.include "$model"
.include "$netlist"
.option klu method=gear reltol=1e-3 trtol=0.15$options
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0
$sources
$initial
.save all
.tran $tran
.end
