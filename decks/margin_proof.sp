margin-atlas margin proof: $cell at $corner, $what
.include "$header"
.include "$netlist"
.temp $temp
.option klu method=gear reltol=1e-3 trtol=0.15$options

vdd VDD 0 $vdd
vss VSS 0 0
$sources
* transient operating point where Newton fails, as in transfer_curve.sp
.control
optran 1 1 1 10p 10n 0
dc $sweep
let gain = abs(deriv($output))
meas dc first_input when gain=1 cross=1
meas dc last_input when gain=1 cross=last
meas dc first_output find $output when gain=1 cross=1
meas dc last_output find $output when gain=1 cross=last
let swing = maximum($output) - minimum($output)
echo "proof first_input = $$&first_input"
echo "proof last_input = $$&last_input"
echo "proof first_output = $$&first_output"
echo "proof last_output = $$&last_output"
echo "proof swing = $$&swing"
.endc
.end
