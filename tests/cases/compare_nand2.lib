library ("compare") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);

    lu_table_template ("delay_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("compare_nand2") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.020, 0.040, 0.200", \
                            "0.030, 0.045, 0.300");
                }
                cell_fall ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.015, 0.025, 0.180", \
                            "0.020, 0.042, 0.250");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.060, 0.070, 0.220", \
                            "0.035, 0.075, 0.320");
                }
                rise_transition ("delay_2x3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.012, 0.030, 0.400", \
                            "0.020, 0.065, 0.410");
                }
            }
        }
    }
}
