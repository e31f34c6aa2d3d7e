library ("broken") {
    cell ("INV_X1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.05", \
                        "0.04");
                }
            }
        }
    }
}
