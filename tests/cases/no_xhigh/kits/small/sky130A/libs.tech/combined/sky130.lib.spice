* a library that names its devices in each way that the check follows
.lib tt
.include "continuous/devices.spice" $ devices of every corner
.lib corners.spice typical
.endl tt

.lib ss
.include "continuous/slow.spice"
.endl ss
