.param corner_shift = 0
.include "../devices/fet.spice"
