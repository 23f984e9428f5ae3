/* A library of one inverter for the cell comparison tests */
library (compare_cases) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (inv_x) {
        area : 5.6304;
        pin (A) {
            direction : input;
            capacitance : 0.0028;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_template) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.03");
                    values ("0.03, 0.05", "0.04, 0.06");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.03");
                    values ("0.001, 0.001", "0.002, 0.002");
                }
            }
        }
    }
}
