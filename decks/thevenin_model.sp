margin-atlas Thevenin model: $cell at $corner, $what
.include "$models"
.option klu method=gear reltol=1e-3 trtol=0.15
.temp $temp

vdd VDD 0 $vdd
vss VSS 0 0
$sources
$instance
$loads
.save $vectors
.tran $tran
.end
