/* Hand-written library of the datasheet tests at tt_027C_1v80: one xor2 cell of two timing groups and a tap */
library (sc12t__tt_027C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell (xor2_1) {
        area : 11.2608;
        cell_footprint : "xor2";
        cell_leakage_power : 0.0123456;
        pin (A) {
            direction : input;
            capacitance : 0.00456;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00321;
        }
        pin (X) {
            direction : output;
            function : "A ^ B";
            max_capacitance : 0.032;
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.04936, 0.06787, 0.08638", \
                        "0.07404, 0.09255, 0.11106", \
                        "0.09872, 0.11723, 0.1234");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03948, 0.054285, 0.06909", \
                        "0.05922, 0.074025, 0.08883", \
                        "0.07896, 0.093765, 0.0987");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.04444, 0.061105, 0.07777", \
                        "0.06666, 0.083325, 0.09999", \
                        "0.08888, 0.105545, 0.1111");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.03108, 0.042735, 0.05439", \
                        "0.04662, 0.058275, 0.06993", \
                        "0.06216, 0.073815, 0.0777");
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
