cell ("small_buf") {
    area : 3.75;
}
