library ("rugged_match__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    nom_process : 1;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("constraint_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.0100000000, 0.1000000000");
        index_2 ("0.0100000000, 0.1000000000");
    }
    lu_table_template ("pulse_2") {
        variable_1 : related_pin_transition;
        index_1 ("0.0100000000, 0.1000000000");
    }

    cell ("rm_dice") {
        area : 11.2600000000;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("WL") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020000000;
            timing () {
                related_pin : "WL";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") {
                    values ("0.3, 0.4000000000");
                }
            }
        }
        pin ("BL1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010000000;
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("0.26, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
                fall_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("0.26, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("-0.034, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
                fall_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("-0.034, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
        }
        pin ("nBL1") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010000000;
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("0.26, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
                fall_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("0.26, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("-0.034, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
                fall_constraint ("constraint_2x2") {
                    index_2 ("0.01, 0.1000000000");
                    values ("-0.034, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
        }
        pin ("BL2") {
            direction : "input";
            re