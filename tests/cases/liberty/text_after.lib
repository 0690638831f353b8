library (ketline_text_after) {
    delay_model : "table_lookup";
}
cell ("small_buf") {
    area : 3.75;
}
