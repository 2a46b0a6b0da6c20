/* Written for tests/sta.rs: two setup groups on SCE under different when conditions. */
library ("case_when") {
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
    slew_derate_from_library : 1.0;

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }

    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.010000, 0.100000, 1.000000");
        index_2 ("0.001000, 0.010000, 0.100000");
    }

    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.010000, 0.100000, 1.000000");
        index_2 ("0.010000, 0.100000, 1.000000");
    }

    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0013;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0013;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.061000, 0.072000, 0.183000", \
                            "0.054000, 0.065000, 0.176000", \
                            "0.047000, 0.058000, 0.169000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.121000, 0.142000, 0.363000", \
                            "0.104000, 0.125000, 0.346000", \
                            "0.087000, 0.108000, 0.329000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("-0.041000, -0.052000, -0.103000", \
                            "-0.034000, -0.045000, -0.096000", \
                            "-0.027000, -0.038000, -0.089000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("-0.071000, -0.092000, -0.183000", \
                            "-0.064000, -0.085000, -0.176000", \
                            "-0.057000, -0.078000, -0.169000");
                }
            }
        }
        pin ("SCD") {
            direction : input;
            capacitance : 0.0013;
        }
        pin ("SCE") {
            direction : input;
            capacitance : 0.0026;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "D&!SCD";
                sdf_cond : "D == 1'b1 && SCD == 1'b0";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.131000, 0.152000, 0.273000", \
                            "0.114000, 0.135000, 0.256000", \
                            "0.097000, 0.118000, 0.239000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.211000, 0.232000, 0.453000", \
                            "0.194000, 0.215000, 0.436000", \
                            "0.177000, 0.198000, 0.419000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!D&SCD";
                sdf_cond : "D == 1'b0 && SCD == 1'b1";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.331000, 0.362000, 0.493000", \
                            "0.314000, 0.345000, 0.476000", \
                            "0.297000, 0.328000, 0.459000");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.010000, 0.100000, 1.000000");
                    values ("0.411000, 0.442000, 0.673000", \
                            "0.394000, 0.425000, 0.656000", \
                            "0.377000, 0.408000, 0.639000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.100000;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.001000, 0.010000, 0.100000");
                    values ("0.171000, 0.252000, 0.983000", \
                            "0.182000, 0.263000, 0.994000", \
                            "0.253000, 0.334000, 1.065000");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.001000, 0.010000, 0.100000");
                    values ("0.021000, 0.102000, 0.893000", \
                            "0.022000, 0.103000, 0.894000", \
                            "0.033000, 0.114000, 0.905000");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.001000, 0.010000, 0.100000");
                    values ("0.151000, 0.201000, 0.602000", \
                            "0.162000, 0.212000, 0.613000", \
                            "0.233000, 0.283000, 0.684000");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.010000, 0.100000, 1.000000");
                    index_2 ("0.001000, 0.010000, 0.100000");
                    values ("0.011000, 0.062000, 0.573000", \
                            "0.012000, 0.063000, 0.574000", \
                            "0.023000, 0.074000, 0.585000");
                }
            }
        }
    }
}
