library ("broken") {
    cell ("INV_X1") {
        area : 7.5072;
}
