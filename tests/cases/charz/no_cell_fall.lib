/* A small hand-written library of the charz tests: one xor2 cell, 2x2 tables, the second arc without cell_fall */
library (cases) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (xor2_1) {
        area : 1;
        pin (A) {
            direction : input;
        }
        pin (B) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A ^ B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                cell_rise (scalar) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.11, 0.12", "0.13, 0.14");
                }
                cell_fall (scalar) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.21, 0.22", "0.23, 0.24");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                cell_rise (scalar) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.31, 0.32", "0.33, 0.34");
                }
            }
        }
    }
}
