library ("fake_tt_025C_1v80") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1.0, "pf") ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        temperature : 25.0 ;
    }
    voltage_map ("VGND", 0.0) ;
    voltage_map ("VNB", 0.0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    input_threshold_pct_fall : 50.0 ;
    input_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    slew_derate_from_library : 1.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    cell ("fake_mux2") {
        pin ("A0") {
            direction : "input" ;
        }
        pin ("A1") {
            direction : "input" ;
        }
        pin ("S") {
            direction : "input" ;
        }
        pin ("X") {
            direction : "output" ;
            function : "(A0&!S)|(A1&S)" ;
            timing () {
                related_pin : "A0" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "A1" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : "non_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
        }
    }
    cell ("fake_rc") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("X") {
            direction : "output" ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
        }
    }
    cell ("fake_fa1") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("B") {
            direction : "input" ;
        }
        pin ("CIN") {
            direction : "input" ;
        }
        pin ("COUT") {
            direction : "output" ;
            function : "(A&B)|(A&CIN)|(B&CIN)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "CIN" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
        }
        pin ("SUM") {
            direction : "output" ;
            function : "(A^B^CIN)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "non_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "non_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "CIN" ;
                timing_sense : "non_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.001, 0.1") ;
                    index_2 ("0.005, 0.05") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
        }
    }
    cell ("fake_ebufn") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("TE_B") {
            direction : "input" ;
        }
        pin ("Z") {
            direction : "output" ;
            capacitance : 0.002 ;
            function : "A" ;
            three_state : "TE_B" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : "negative_unate" ;
                timing_type : "three_state_enable" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "three_state_disable" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.1") ;
                    index_2 ("0.007, 0.052") ;
                    values ("0.0, 0.0", "0.0, 0.0") ;
                }
                rise_transition ("scalar") {
                    values ("0.0") ;
                }
                fall_transition ("scalar") {
                    values ("0.0") ;
                }
            }
        }
    }
}
