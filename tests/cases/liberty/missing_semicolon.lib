library (ketline_missing_semicolon) {
    delay_model : "table_lookup";
    cell ("small_buf") {
        area : 3.75
        pin (A) { direction : input; }
    }
}
