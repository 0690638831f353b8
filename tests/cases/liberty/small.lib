/* Small library for the reader tests */
library (ketline_small) {
    define(cell_note, cell, string);
    technology ( "cmos" ) ;
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    default_wire_load_mode : top;
    capacitive_load_unit(1.0, "pf");
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    default_max_transition : 1.5e+00;
    /* cell ("small_inv") { is only mentioned in this comment */
    lu_table_template (tmpl_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }
    operating_conditions ("typical") {
        process : 1;
        voltage : 1.8;
        temperature : 27;
    }
    nom_voltage : 1.8;
    cell ("small_inv") {
        cell_note : "reads \
across a line";
        area : 3.75;
        pin (A) { direction : input; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (tmpl_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23");
                }
                cell_fall (tmpl_2x3) {
                    values ("0.31, 0.32, 0.33", \
                            "0.41, 0.42, 0.43");
                }
                rise_transition (one_dimension) {
                    index_1 ("0.01, 0.1, 1.0");
                    values ("0.5, 0.6, 0.7");
                }
                fall_transition (scalar) {
                    values ("0.25");
                }
            }
        }
    }
    cell (small_inv_2) {
        area : 5.0;
        pin (A) { direction : input; }
    }
}
