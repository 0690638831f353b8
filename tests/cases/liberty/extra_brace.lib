library (ketline_extra_brace) {
    delay_model : "table_lookup";
    operating_conditions ("typical") {
        process : 1;
        voltage : 1.8;
    }
    }
    nom_voltage : 1.8;
    cell ("small_buf") {
        area : 3.75;
    }
}
