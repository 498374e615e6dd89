/* egwave_tt_025C_1v80: written by egwave from ngspice runs of Magic-extracted netlists; do not edit */
library ("egwave_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("egwave_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.1000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0200000000");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0022000000;
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0024000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.0200000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("egwave_inv_1") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0200000000");
                    values ("0.0200000000, 0.0230000000, 0.0280000000", \
                        "0.0270000000, 0.0400000000, 0.0650000000");
                }
                cell_rise ("egwave_inv_1") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0200000000");
                    values ("0.0100000000, 0.0130000000, 0.0180000000", \
                        "0.0170000000, 0.0300000000, 0.0550000000");
                }
                fall_transition ("egwave_inv_1") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0200000000");
                    values ("0.0400000000, 0.0430000000, 0.0480000000", \
                        "0.0470000000, 0.0600000000, 0.0850000000");
                }
                rise_transition ("egwave_inv_1") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0200000000");
                    values ("0.0300000000, 0.0330000000, 0.0380000000", \
                        "0.0370000000, 0.0500000000, 0.0750000000");
                }
            }
        }
    }
}
