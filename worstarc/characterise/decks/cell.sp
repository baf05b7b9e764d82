* worstarc $cell at $corner ($section, $vdd V, $temp C): $arcs
.lib cornerMOSlv.lib $section
.temp $temp
.option reltol=1e-4

$subckt
* supplies
vvdd vdd 0 dc $vdd
vvss vss 0 dc 0

* input drivers, replaced point by point with alter
$drivers

* cell and loads
xdut $connections $cell
$loads
.end
