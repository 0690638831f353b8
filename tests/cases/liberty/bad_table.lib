library (ketline_bad_table) {
    cell ("small_buf") {
        area : 3.75;
        pin (A) { direction : input; }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (tmpl_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22");
                }
                cell_fall (tmpl_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, x");
                }
            }
        }
    }
}
