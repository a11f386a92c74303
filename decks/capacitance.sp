* strecov pin capacitance bench: $cell at $corner, $netlist netlist
* each input is ramped in turn and the charge its source delivers is integrated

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
