* receiver testbench: 2 fF above the 0.6 V delay threshold and 4 fF below it
.option reltol=1e-4

* input ramp, replaced with alter
vin in 0 pwl(0 0 1 0)

* voltage-dependent capacitor as a charge-rate current
bcap in 0 i = (v(in) > 0.6 ? 2f : 4f) * ddt(v(in))
.end
