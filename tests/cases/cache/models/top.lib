* never followed, because it is a comment
* .include "retired.spice"

.lib tt
.lib "nominal.lib" nominal
.include "corners/tt.spice"
.endl tt

.lib ss
.lib 'slow' nominal
.include "corners/tt.spice"
.endl ss
