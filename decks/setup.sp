* strecov setup bench: $cell at $corner, $netlist netlist
* the constrained pin moves before the related edge; the gap is swept by alter

.lib "$models" $section
.temp $temperature
.option $options

* supplies
$supplies

* stimulus, rewritten by alter before each run
$sources

* load
$loads

$instance

$subckt

.save $saves
.end
