* balvane characterisation of @CELL@ at @CORNER@
.options @OPTIONS@
.end
