library (ketline_bad_arguments) {
    delay_model : "table_lookup";
    cell ("small_buf") {
        area : 3.75;
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    index_1 ("0.1" "0.2");
                    values ("0.11, 0.12");
                }
            }
        }
    }
}
