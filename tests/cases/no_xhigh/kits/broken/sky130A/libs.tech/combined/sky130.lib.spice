* a library whose tt section brings in a file that is missing
.lib tt
.include "continuous/models_fet.spice"
.endl tt
