library ("kit_tt_025C_1v80") {
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf") ;
    cell ("kit__buf") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("X") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5") ;
                    index_2 ("0.0005, 0.1") ;
                    values ("0.1, 0.4", "0.3, 0") ;
                }
            }
        }
    }
    cell ("kit__ebuf") {
        pin ("Z") {
            direction : "output" ;
            capacitance : 0.0052 ;
            three_state : "TE_B" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5") ;
                    index_2 ("0.0057, 0.1052") ;
                    values ("0.2, 0.5", "0.4, 0.8") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "three_state_disable" ;
                cell_rise ("scalar") {
                    values ("0.05") ;
                }
            }
        }
    }
}
