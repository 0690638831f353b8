/* Small mapping library */
library ("ketline_small_hd") {
    technology ("cmos");
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0 ;
    nom_temperature : 27.0 ;
    nom_voltage : 1.8 ;
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.05");
    }
    cell ("small_inv") {
        area : 3.75 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0024 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_2x2") {
                    values ("0.03, 0.31", "0.09, 0.38");
                }
                rise_transition ("delay_2x2") {
                    values ("0.02, 0.45", "0.11, 0.47");
                }
                cell_fall ("delay_2x2") {
                    values ("0.02, 0.17", "0.05, 0.23");
                }
                fall_transition ("delay_2x2") {
                    values ("0.01, 0.22", "0.08, 0.25");
                }
            }
        }
    }
    cell ("small_buf") {
        area : 3.75 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0017 ;
        }
        pin ("X") {
            direction : "output" ;
            function : "(A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_2x2") {
                    values ("0.08, 0.36", "0.13, 0.42");
                }
                rise_transition ("delay_2x2") {
                    values ("0.02, 0.44", "0.04, 0.45");
                }
                cell_fall ("delay_2x2") {
                    values ("0.09, 0.25", "0.15, 0.31");
                }
                fall_transition ("delay_2x2") {
                    values ("0.02, 0.21", "0.03, 0.22");
                }
            }
        }
    }
    cell ("small_nand2") {
        area : 3.75 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.0023 ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.0024 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!(A&B))" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_2x2") {
                    values ("0.04, 0.33", "0.10, 0.40");
                }
                rise_transition ("delay_2x2") {
                    values ("0.03, 0.46", "0.12, 0.48");
                }
                cell_fall ("delay_2x2") {
                    values ("0.03, 0.21", "0.07, 0.27");
                }
                fall_transition ("delay_2x2") {
                    values ("0.02, 0.27", "0.09, 0.30");
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_2x2") {
                    values ("0.05, 0.34", "0.11, 0.41");
                }
                rise_transition ("delay_2x2") {
                    values ("0.03, 0.46", "0.12, 0.48");
                }
                cell_fall ("delay_2x2") {
                    values ("0.04, 0.22", "0.08, 0.28");
                }
                fall_transition ("delay_2x2") {
                    values ("0.02, 0.27", "0.09, 0.30");
                }
            }
        }
    }
    cell ("small_dfrtp") {
        area : 25.0 ;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
            clear : "!RESET_B" ;
        }
        pin ("CLK") {
            direction : "input" ;
            clock : "true" ;
            capacitance : 0.0018 ;
        }
        pin ("D") {
            direction : "input" ;
            capacitance : 0.0017 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "setup_rising" ;
                rise_constraint ("scalar") {
                    values ("0.12");
                }
                fall_constraint ("scalar") {
                    values ("0.15");
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "hold_rising" ;
                rise_constraint ("scalar") {
                    values ("-0.04");
                }
                fall_constraint ("scalar") {
                    values ("-0.06");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input" ;
            capacitance : 0.0035 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "recovery_rising" ;
                rise_constraint ("scalar") {
                    values ("0.21");
                }
            }
        }
        pin ("Q") {
            direction : "output" ;
            function : "IQ" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : "non_unate" ;
                timing_type : "rising_edge" ;
                cell_rise ("delay_2x2") {
                    values ("0.31, 0.55", "0.36, 0.61");
                }
                rise_transition ("delay_2x2") {
                    values ("0.04, 0.42", "0.05, 0.43");
                }
                cell_fall ("delay_2x2") {
                    values ("0.33, 0.51", "0.38, 0.57");
                }
                fall_transition ("delay_2x2") {
                    values ("0.03, 0.24", "0.04, 0.25");
                }
            }
            timing () {
                related_pin : "RESET_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "clear" ;
                cell_fall ("delay_2x2") {
                    values ("0.28, 0.47", "0.34, 0.52");
                }
                fall_transition ("delay_2x2") {
                    values ("0.03, 0.24", "0.04, 0.25");
                }
            }
        }
    }
}
