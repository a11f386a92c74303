* strecov pulse width bench: $cell at $corner, $netlist netlist
* clock and asynchronous pulses are narrowed by alter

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
