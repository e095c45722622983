library (unit) {
    time_unit : "1ps";
    voltage_unit : "1 furlong";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_voltage : 1200;
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    lu_table_template (odd) {
        variable_1 : input_net_transition;
        variable_2 : output_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (made_inv) {
        pin (A) {
            direction : input;
            capacitance : 2.5;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (load_first) {
                    index_1 ("1, 4, 16");
                    index_2 ("10, 40");
                    values ("11, 12", "21, 22", "31, 32");
                }
                cell_fall (load_first) {
                    index_1 ("1, 4, 16");
                    index_2 ("10, 40");
                    values ("11, 12", "21, 22", "31, 32");
                }
                rise_transition (load_first) {
                    index_1 ("1, 4, 16");
                    index_2 ("10, 40");
                    values ("1, 2", "3, 4", "5, 6");
                }
                fall_transition (load_first) {
                    index_1 ("1, 4, 16");
                    index_2 ("10, 40");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }
    cell (made_buf) {
        pin (A) {
            direction : input;
            capacitance : 1.5;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (odd) {
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
}
