library (missing) {
    capacitive_load_unit (1, "pf")
    voltage_unit : "1V" ;
}
