/* A short library for the tokenizer
   and the parser. */
library (statements) {
    time_unit : "1ns" ; /* a comment after a statement */
    slew_derate_from_library : 0.5 ;
    capacitive_load_unit (1, "pf") ;
    define (drive_strength, cell, "string") ;
    lu_table_template (del_1_2_2) {
        variable_1 : input_net_transition ;
        index_1 ("0.01, \
            1.5") ;
    }
    cell (statements_buf) {
        area : 3.75 ;
        pin (A) {
            direction : input ;
        }
        pin ("X") {
            function : "A" ;
            timing () {
                values ("1, 2", \
                    "3, 4") ;
            }
        }
    }
}
