* stand-in model library

.lib tt
.include "fets.spice"
.endl tt
