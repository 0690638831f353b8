library (ketline_bad_attribute) {
    delay_model : "table_lookup";
    time_unit "1ns";
    cell ("small_buf") {
        area : 3.75;
    }
}
