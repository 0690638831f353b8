library (ketline_truncated) {
    delay_model : "table_lookup";
    cell ("small_buf") {
        area : 3.75;
        pin (A) { direction : input; }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
