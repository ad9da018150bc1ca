library ("map_cells") {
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
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_derate_from_library : 1.0 ;
    lu_table_template ("map_2_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("0.01, 0.5") ;
        index_2 ("0.001, 0.05") ;
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.0 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.007 ;
        }
        pin ("X") {
            direction : "output" ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0755, 0.1245", "0.198, 0.247") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.036, 0.134", "0.232, 0.33") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0628, 0.102", "0.1608, 0.2") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0291, 0.1075", "0.2006, 0.279") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        area : 14.0 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0025 ;
        }
        pin ("TE_B") {
            direction : "input" ;
            capacitance : 0.0069 ;
        }
        pin ("Z") {
            direction : "output" ;
            function : "A" ;
            three_state : "TE_B" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1105, 0.2215", "0.2175, 0.3285") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0412, 0.2496", "0.2254, 0.4338") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1216, 0.2082", "0.2366, 0.3232") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0348, 0.1872", "0.1906, 0.343") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_type : "three_state_enable" ;
                timing_sense : "negative_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1384, 0.2494", "0.2256, 0.3366") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0415, 0.2499", "0.2161, 0.4245") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1463, 0.2329", "0.2287, 0.3153") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0351, 0.1875", "0.1897, 0.3421") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_type : "three_state_disable" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0826, 0.0826", "0.1512, 0.1512") ;
                }
                rise_transition ("scalar") {
                    values ("0.0253") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0972, 0.0972", "0.1894, 0.1894") ;
                }
                fall_transition ("scalar") {
                    values ("0.0317") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.0 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.022 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0274, 0.0715", "0.1499, 0.194") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0158, 0.104", "0.2118, 0.3") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.02272, 0.058", "0.1207, 0.156") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.01294, 0.0835", "0.1844, 0.255") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2_2") {
        area : 11.0 ;
        pin ("A0") {
            direction : "input" ;
            capacitance : 0.0018 ;
        }
        pin ("A1") {
            direction : "input" ;
            capacitance : 0.0017 ;
        }
        pin ("S") {
            direction : "input" ;
            capacitance : 0.0032 ;
        }
        pin ("X") {
            direction : "output" ;
            function : "(A0&!S)|(A1&S)" ;
            timing () {
                related_pin : "A0" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1855, 0.3325", "0.308, 0.455") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.085, 0.379", "0.281, 0.575") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1544, 0.272", "0.2524, 0.37") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0683, 0.3035", "0.2398, 0.475") ;
                }
            }
            timing () {
                related_pin : "A1" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1975, 0.3445", "0.32, 0.467") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.09, 0.384", "0.286, 0.58") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1644, 0.282", "0.2624, 0.38") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0723, 0.3075", "0.2438, 0.479") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : "non_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.2455, 0.3925", "0.368, 0.515") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.11, 0.404", "0.306, 0.6") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.2044, 0.322", "0.3024, 0.42") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0883, 0.3235", "0.2598, 0.495") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0 ;
        pin ("A1") {
            direction : "input" ;
            capacitance : 0.0024 ;
        }
        pin ("A2") {
            direction : "input" ;
            capacitance : 0.0022 ;
        }
        pin ("B1") {
            direction : "input" ;
            capacitance : 0.0024 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!((A1&A2)|B1)" ;
            timing () {
                related_pin : "A1" ;
                timing_sense : "negative_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0945, 0.4865", "0.217, 0.609") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.055, 0.839", "0.251, 1.035") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0784, 0.392", "0.1764, 0.49") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0443, 0.6715", "0.2158, 0.843") ;
                }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : "negative_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1065, 0.4985", "0.229, 0.621") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.06, 0.844", "0.256, 1.04") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0884, 0.402", "0.1864, 0.5") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0483, 0.6755", "0.2198, 0.847") ;
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : "negative_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0705, 0.4625", "0.193, 0.585") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.045, 0.829", "0.241, 1.025") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0584, 0.372", "0.1564, 0.47") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.0363, 0.6635", "0.2078, 0.835") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0033 ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0035 ;
        }
        pin ("CIN") {
            direction : "input" ;
            capacitance : 0.0030 ;
        }
        pin ("COUT") {
            direction : "output" ;
            function : "(A&B)|(A&CIN)|(B&CIN)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.3675, 0.6125", "0.49, 0.735") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.164, 0.654", "0.36, 0.85") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.306, 0.502", "0.404, 0.6") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1315, 0.5235", "0.303, 0.695") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.3795, 0.6245", "0.502, 0.747") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.169, 0.659", "0.365, 0.855") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.316, 0.512", "0.414, 0.61") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1355, 0.5275", "0.307, 0.699") ;
                }
            }
            timing () {
                related_pin : "CIN" ;
                timing_sense : "positive_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.3075, 0.5525", "0.43, 0.675") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.139, 0.629", "0.335, 0.825") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.256, 0.452", "0.354, 0.55") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1115, 0.5035", "0.283, 0.675") ;
                }
            }
        }
        pin ("SUM") {
            direction : "output" ;
            function : "A^B^CIN" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "non_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.4875, 0.7325", "0.61, 0.855") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.214, 0.704", "0.41, 0.9") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.406, 0.602", "0.504, 0.7") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1715, 0.5635", "0.343, 0.735") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "non_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.4995, 0.7445", "0.622, 0.867") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.219, 0.709", "0.415, 0.905") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.416, 0.612", "0.514, 0.71") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1755, 0.5675", "0.347, 0.739") ;
                }
            }
            timing () {
                related_pin : "CIN" ;
                timing_sense : "non_unate" ;
                cell_rise ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.4275, 0.6725", "0.55, 0.795") ;
                }
                rise_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.189, 0.679", "0.385, 0.875") ;
                }
                cell_fall ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.356, 0.552", "0.454, 0.65") ;
                }
                fall_transition ("map_2_2") {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.05") ;
                    values ("0.1515, 0.5435", "0.323, 0.715") ;
                }
            }
        }
    }
}
