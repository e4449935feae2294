library ("interpolation") {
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
    operating_conditions ("interpolation_25C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "interpolation_25C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);

    lu_table_template ("delay_4x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.08, 0.3, 1.2");
        index_2 ("0.002, 0.008, 0.03, 0.12");
    }

    cell ("interp_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.12;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.3, 1.2");
                    index_2 ("0.002, 0.008, 0.03, 0.12");
                    values ("0.0422, 0.0730, 0.1863, 0.6494", \
                            "0.0609, 0.0926, 0.2089, 0.6844", \
                            "0.1170, 0.1517, 0.2791, 0.8002", \
                            "0.3195, 0.3667, 0.5396, 1.2470");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.3, 1.2");
                    index_2 ("0.002, 0.008, 0.03, 0.12");
                    values ("0.0338, 0.0916, 0.3013, 1.1542", \
                            "0.0387, 0.0969, 0.3078, 1.1654", \
                            "0.0567, 0.1160, 0.3313, 1.2068", \
                            "0.1303, 0.1945, 0.4276, 1.3760");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.3, 1.2");
                    index_2 ("0.002, 0.008, 0.03, 0.12");
                    values ("0.0333, 0.0558, 0.1380, 0.4744", \
                            "0.0488, 0.0719, 0.1567, 0.5034", \
                            "0.0954, 0.1211, 0.2150, 0.5993", \
                            "0.2648, 0.3007, 0.4322, 0.9704");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.02, 0.08, 0.3, 1.2");
                    index_2 ("0.002, 0.008, 0.03, 0.12");
                    values ("0.0247, 0.0655, 0.2132, 0.8127", \
                            "0.0290, 0.0701, 0.2186, 0.8220", \
                            "0.0447, 0.0867, 0.2386, 0.8559", \
                            "0.1090, 0.1548, 0.3205, 0.9945");
                }
            }
        }
    }
}
