/* Written for tests/mapping.rs: hdll inv_1, nand2_1 and a21oi_1 alone. Made-up round numbers; no table is copied from a shipped library. */
library ("case_hdll_logic") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");

    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;

    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }

    lu_table_template ("check_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.1, 1.0");
        index_2 ("0.1, 1.0");
    }

    cell ("sky130_fd_sc_hdll__inv_1") {
        area : 4.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }

    cell ("sky130_fd_sc_hdll__nand2_1") {
        area : 4.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }

    cell ("sky130_fd_sc_hdll__a21oi_1") {
        area : 5.0;
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                cell_fall ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }
}
