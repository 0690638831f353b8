library (ketline_open_comment) {
    delay_model : "table_lookup";
    /* the comment below is never closed
    cell ("small_buf") {
        area : 3.75;
    }
}
