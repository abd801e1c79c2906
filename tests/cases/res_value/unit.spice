* res_value unit: one kit poly resistor unit read by op
*------------------------------------------------------------------------------
* unit.spice  One kit poly resistor unit at a set temperature
*------------------------------------------------------------------------------

* 1 mV across, the far end and the substrate at 0 V, so that neither
* voltage term of the kit's body moves it.

KIT_LIB
.temp TEMP
.option klu

XR r0 0 0 DEVICE l=LENGTH
Vr r0 0 1e-3

.control
set num_threads=1
op
let r_kit = -1e-3 / i(vr)
echo "r_kit = $&r_kit"
.endc
.end
