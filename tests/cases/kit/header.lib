/* Liberty header written for the paceline kit tests. The values differ from
   the kit's own so that a test can tell which file was read. */
library ("paceline_case__tt_n40C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(2.0000000000, "ff");
    default_max_transition : 1.2500000000;
    default_operating_conditions : "tt_n40C_1v80";
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 125.00000000;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("tt_n40C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.5e-05;
      fanout_length( 1, 20.5);
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        values("0.0000000000, 0.0083333333", \
            "0.0000000000, 1.2500000000");
    }
    voltage_map("VPB", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VNB", 0.0000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.6000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  70.00000000;

    cell ("paceline_case__inv_1") {
        /* Nothing below the first cell group is read, so the garbage and
           the second derate that follow must not change the header. */
        slew_derate_from_library : 0.25 ;
        area : not a number (( ;
