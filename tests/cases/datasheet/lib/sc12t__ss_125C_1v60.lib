/* Hand-written library of the datasheet tests at ss_125C_1v60: one xor2 cell of two timing groups and a tap, in ps and fF */
library (sc12t__ss_125C_1v60) {
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, ff);
    cell (xor2_1) {
        area : 11.2608;
        cell_footprint : "xor2";
        cell_leakage_power : 12.3456;
        pin (A) {
            direction : input;
            capacitance : 4.61;
        }
        pin (B) {
            direction : input;
            capacitance : 3.3;
        }
        pin (X) {
            direction : output;
            function : "A ^ B";
            max_capacitance : 32;
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("93.8, 128.975, 164.15", \
                        "140.7, 175.875, 211.05", \
                        "187.6, 222.775, 234.5");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("75.04, 103.18, 131.32", \
                        "112.56, 140.7, 168.84", \
                        "150.08, 178.22, 187.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("84.44, 116.105, 147.77", \
                        "126.66, 158.325, 189.99", \
                        "168.88, 200.545, 211.1");
                }
                cell_fall (delay_template) {
                    index_1 ("10, 38.7, 122.5");
                    index_2 ("0.5, 2, 8");
                    values ("62.2, 85.525, 108.85", \
                        "93.3, 116.625, 139.95", \
                        "124.4, 147.725, 155.5");
                }
            }
        }
    }
    cell (tap_1) {
        area : 1.8768;
        cell_footprint : "tap";
        dont_touch : true;
        dont_use : true;
    }
}
