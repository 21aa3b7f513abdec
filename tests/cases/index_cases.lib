/* index cases of the kit reader: a good cell and one fault a cell */
library (index_cases) {
    cell ("good") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.16");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.16");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "D";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("descending") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.16, 0.01, 0.0005");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("differing") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.16");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.17");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("garbled") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1x, 1.5");
                    index_2 ("0.0005, 0.01, 0.16");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("no_tables") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
