* worstarc solver check: net $net driven by a PWL current at $vdd V
.option reltol=1e-5 abstol=1e-15 chgtol=1e-20

$subckt
xnet driver $receivers $net
* current into the driver node
idrive 0 driver pwl($pwl)
.end
