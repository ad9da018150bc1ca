.lib nominal
.param mismatch_sigma = 0
.endl nominal
