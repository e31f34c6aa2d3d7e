library (x) {
    cell ("DFFR_X1") {
    }
}
