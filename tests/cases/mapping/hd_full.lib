/* Written for tests/mapping.rs: every cell that mapping.v needs, with made-up round numbers. No table is copied from a shipped library. */
library ("case_hd_full") {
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

    cell ("sky130_fd_sc_hd__inv_1") {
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

    cell ("sky130_fd_sc_hd__nand2_1") {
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

    cell ("sky130_fd_sc_hd__a21oi_1") {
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

    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0;
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("check_2x2") { values ("0.0, 0.1", "0.1, 0.2"); }
                fall_constraint ("check_2x2") { values ("0.0, 0.1", "0.1, 0.2"); }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                cell_fall ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                cell_fall ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("check_2x2") { values ("0.0, 0.1", "0.1, 0.2"); }
                fall_constraint ("check_2x2") { values ("0.0, 0.1", "0.1, 0.2"); }
            }
        }
        pin ("SCD") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
        }
        pin ("SCE") {
            direction : input;
            capacitance : 0.004;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_3x3") { values ("0.2, 0.3, 0.7", "0.2, 0.4, 0.8", "0.3, 0.5, 1.0"); }
                cell_fall ("delay_3x3") { values ("0.2, 0.3, 0.7", "0.2, 0.4, 0.8", "0.3, 0.5, 1.0"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        area : 20.0;
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        statetable ("CLK GATE SCE", "M0") {
            table : "L L L : - : L, \
                     L L H : - : H, \
                     L H - : - : H, \
                     H - - : - : N";
        }
        pin ("M0") {
            direction : internal;
            internal_node : "M0";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            clock_gate_clock_pin : true;
            capacitance : 0.002;
        }
        pin ("GATE") {
            direction : input;
            clock_gate_enable_pin : true;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
        }
        pin ("SCE") {
            direction : input;
            clock_gate_test_pin : true;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
                fall_constraint ("check_2x2") { values ("0.1, 0.2", "0.2, 0.3"); }
            }
        }
        pin ("GCLK") {
            direction : output;
            clock_gate_out_pin : true;
            state_function : "CLK&M0";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                cell_fall ("delay_3x3") { values ("0.1, 0.2, 0.6", "0.1, 0.3, 0.7", "0.2, 0.4, 0.9"); }
                rise_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
                fall_transition ("delay_3x3") { values ("0.02, 0.1, 0.5", "0.05, 0.2, 0.6", "0.1, 0.3, 0.8"); }
            }
        }
    }
}
