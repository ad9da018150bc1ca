library ("tiny_tt_025C_1v80") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0, "pf") ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        process : 1.0 ;
        temperature : 25.0 ;
        tree_type : "balanced_tree" ;
    }
    voltage_map ("VGND", 0.0) ;
    voltage_map ("VNB", 0.0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template ("swapped_2_2") {
        variable_1 : "total_output_net_capacitance" ;
        variable_2 : "input_net_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template ("unused_4_4") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3, 4") ;
        index_2 ("1, 2, 3, 4") ;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition" ;
        variable_2 : "normalized_voltage" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 1.5") ;
        index_2 ("0.0, 0.5, 1.0") ;
        driver_waveform_name : "ramp" ;
        values ("0.0, 0.0083333333, 0.016666667", \
            "0.0, 1.25, 2.5") ;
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
    cell ("tiny_buf") {
        area : 3.75 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0021 ;
        }
        pin ("X") {
            direction : "output" ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.2") ;
                    values ("0.1, 0.5", "0.2, 0.6", "0.3, 0.7") ;
                }
                rise_transition ("del_1_3_2") {
                    index_1 ("0.01, 0.1, 1.5") ;
                    index_2 ("0.0005, 0.2") ;
                    values ("0.02, 0.9", "0.05, 0.95", "0.4, 1.2") ;
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5") ;
                    index_2 ("0.0005, 0.2") ;
                    values ("0.12, 0.4", "0.3, 0.6") ;
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5") ;
                    index_2 ("0.0005, 0.2") ;
                    values ("0.02, 0.7", "0.3, 0.9") ;
                }
            }
        }
    }
    cell ("tiny_ebuf") {
        area : 6.25 ;
        pin ("A") {
            direction : "input" ;
        }
        pin ("TE_B") {
            direction : "input" ;
        }
        pin ("Z") {
            direction : "output" ;
            function : "A" ;
            three_state : "TE_B" ;
            timing () {
                related_pin : "TE_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "three_state_disable" ;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5") ;
                    index_2 ("0.005, 0.2") ;
                    values ("0.05, 0.05", "0.06, 0.06") ;
                }
                rise_transition ("scalar") {
                    values ("0.0") ;
                }
            }
        }
    }
    cell ("tiny_swapped") {
        area : 2.5 ;
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                cell_rise ("swapped_2_2") {
                    index_1 ("0.0005, 0.2") ;
                    index_2 ("0.01, 1.5") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
}
