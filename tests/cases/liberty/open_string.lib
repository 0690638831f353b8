library (ketline_open_string) {
    delay_model : "table_lookup";
    cell ("small_buf") {
        area : 3.75;
        pin (X) { direction : output; function : "A; }
    }
}
