* a library whose tt section brings in no device
.lib tt
.param corner_factor=1
.endl tt
