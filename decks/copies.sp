* strecov mismatch reference: $count copies of $cell at $corner, $netlist netlist
* each copy draws its own mismatch when the deck is parsed, and alter rewrites each copy's stimulus

.lib "$models" $section
.temp $temperature
.option $options

* supplies
$supplies

$copies

$subckt

.save $saves
.end
