library (missing) {
    voltage_unit : "1V" ;
    time_unit : "1ns"
}
