library (unclosed) {
    time_unit : "1ns" ;
    cell (unclosed_buf) {
        area : 3.75 ;
        pin (A) {
            direction : input ;
    }
}
