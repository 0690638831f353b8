/* Sequential cells for the kit cell reader tests */
library ("ketline_sequential_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("seq_dff") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; clock : false; }
        pin ("SET_B") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_bare_names") {
        area : 20.0;
        ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; }
        pin ("CLK") { direction : "input"; clock : true; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_clock_garbled") {
        area : 20.0;
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : "input"; clock : "yes"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_clock_number") {
        area : 20.0;
        pin ("CLK") { direction : "input"; clock : 1; }
        pin ("Q") { direction : "output"; function : "CLK"; }
    }
    cell ("seq_one_state") {
        area : 20.0;
        ff ("IQ") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_no_next_state") {
        area : 20.0;
        ff ("IQ","IQ_N") { clocked_on : "CLK"; }
        pin ("CLK") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_no_clocked_on") {
        area : 20.0;
        ff ("IQ","IQ_N") { next_state : "D"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_ff_twice") {
        area : 20.0;
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        ff ("IR","IR_N") { clocked_on : "CLK"; next_state : "IQ"; }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IR"; }
    }
    cell ("seq_next_state_twice") {
        area : 20.0;
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; next_state : "!D"; }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_clear_preset_var") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("RESET_B") { direction : "input"; }
        pin ("SET_B") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_latch") {
        area : 15.0;
        latch ("IQ","IQ_N") { data_in : "D"; enable : "GATE"; }
        pin ("D") { direction : "input"; }
        pin ("GATE") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
    }
    cell ("seq_statetable") {
        area : 15.0;
        statetable ("CLK GATE","M0") { table : "L L : - : L"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("GATE") { direction : "input"; }
        pin ("GCLK") { direction : "output"; function : "CLK&M0"; }
    }
}
