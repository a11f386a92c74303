* strecov delay bench: $cell at $corner, $netlist netlist
* one related edge per run, side inputs and stored state set beforehand, loads set by alter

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
