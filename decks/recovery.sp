* strecov recovery bench: $cell at $corner, $netlist netlist
* the release of the asynchronous pin is swept against the closing clock edge by alter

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
