/* Hand-written library of the datasheet tests at ff_n40C_1v95: one xor2 cell of two timing groups and a tap */
library (sc12t__ff_n40C_1v95) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell (xor2_1) {
        area : 11.2608;
        cell_footprint : "xor2";
        cell_leakage_power : 0.00098765;
        pin (A) {
            direction : input;
            capacitance : 0.00449;
        }
        pin (B) {
            direction : input;
            capacitance : 0.00318;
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
                    values ("0.02448, 0.03366, 0.04284", \
                        "0.03672, 0.0459, 0.05508", \
                        "0.04896, 0.05814, 0.0612");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.01952, 0.02684, 0.03416", \
                        "0.02928, 0.0366, 0.04392", \
                        "0.03904, 0.04636, 0.0488");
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
                    values ("0.0222, 0.030525, 0.03885", \
                        "0.0333, 0.041625, 0.04995", \
                        "0.0444, 0.052725, 0.0555");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.0387, 0.1225");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.01596, 0.021945, 0.02793", \
                        "0.02394, 0.029925, 0.03591", \
                        "0.03192, 0.037905, 0.0399");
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
