* worstarc $title at $corner ($section, $vdd V, $temp C)
.lib cornerMOSlv.lib $section
.temp $temp
.option reltol=1e-4

$subckts
* supplies
vvdd vdd 0 dc $vdd
vvss vss 0 dc 0

* inputs
$inputs

* cells
$cells

* nets and loads
$loads
