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
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
    }
    power_lut_template ("energy_5") {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
    }

    cell ("rm_trinv_1") {
        area : 6.2560000000;
        leakage_power () {
            when : "!A&!EN&ENB";
            value : 0.0000065900;
        }
        leakage_power () {
            when : "!A&EN&!ENB";
            value : 0.0000507126;
        }
        leakage_power () {
            when : "A&!EN&ENB";
            value : 0.0000149396;
        }
        leakage_power () {
            when : "A&EN&!ENB";
            value : 0.0001426550;
        }
        cell_leakage_power : 0.0000537243;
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
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0019781083;
            rise_capacitance : 0.0019796611;
            fall_capacitance : 0.0019765556;
            internal_power () {
                when : "!EN&ENB";
                rise_power ("energy_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    values ("-0.0028127805, -0.0028615906, -0.0028877008, -0.0029022315, -0.0029107932");
                }
                fall_power ("energy_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    values ("0.0029384795, 0.0029403294, 0.0029424792, 0.0029421885, 0.0029423768");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0012831028;
            rise_capacitance : 0.0013155111;
            fall_capacitance : 0.0012506944;
        }
        pin ("ENB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0016007083;
            rise_capacitance : 0.0015014222;
            fall_capacitance : 0.0016999944;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0014344422;
            rise_capacitance : 0.0014344174;
            fall_capacitance : 0.0014344671;
            function : "!A";
            three_state : "!EN";
            max_capacitance : 0.0400000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                when : "EN&!ENB";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0896029000, 0.1203840000, 0.2013330000, 0.4025830000, 0.8845760000", \
                        "0.1021730000, 0.1332300000, 0.2146010000, 0.4161990000, 0.8983870000", \
                        "0.1346870000, 0.1656360000, 0.2470870000, 0.4489890000, 0.9315250000", \
                        "0.2114560000, 0.2486040000, 0.3338320000, 0.5360090000, 1.0190500000", \
                        "0.3553560000, 0.4156810000, 0.5398880000, 0.7758700000, 1.2620100000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0737436000, 0.1155050000, 0.2263770000, 0.5030190000, 1.1657900000", \
                        "0.0737751000, 0.1155010000, 0.2263760000, 0.5030190000, 1.1657800000", \
                        "0.0745547000, 0.1156230000, 0.2263960000, 0.5030010000, 1.1657200000", \
                        "0.0973857000, 0.1339010000, 0.2339090000, 0.5031200000, 1.1657200000", \
                        "0.1689920000, 0.2125350000, 0.3128900000, 0.5462700000, 1.1698300000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0419654000, 0.0562032000, 0.0922185000, 0.1798510000, 0.3883150000", \
                        "0.0510579000, 0.0653497000, 0.1014500000, 0.1891390000, 0.3976270000", \
                        "0.0723017000, 0.0880768000, 0.1248900000, 0.2128600000, 0.4216880000", \
                        "0.1079400000, 0.1321190000, 0.1822400000, 0.2800040000, 0.4898690000", \
                        "0.1412380000, 0.1838350000, 0.2700450000, 0.4198300000, 0.6740450000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0338877000, 0.0512519000, 0.0974706000, 0.2133310000, 0.4914770000", \
                        "0.0336679000, 0.0511748000, 0.0974779000, 0.2133480000, 0.4914760000", \
                        "0.0402520000, 0.0556823000, 0.0989991000, 0.2133070000, 0.4914380000", \
                        "0.0667353000, 0.0845697000, 0.1259090000, 0.2258400000, 0.4923680000", \
                        "0.1269920000, 0.1543200000, 0.2101870000, 0.3174100000, 0.5476900000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "EN&!ENB";
                rise_power ("energy_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0107273957, 0.0131617952, 0.0194430939, 0.0359134822, 0.0746429667", \
                        "0.0105817953, 0.0130451948, 0.0193846935, 0.0358602818, 0.0746089663", \
                        "0.0104003959, 0.0129442937, 0.0193475924, 0.0357925807, 0.0745829652", \
                        "0.0104019928, 0.0128018925, 0.0193571893, 0.0357181776, 0.0745649621", \
                        "0.0104529840, 0.0128852838, 0.0193190831, 0.0353441773, 0.0745359533");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0004106273, -0.0020098129, -0.0084741036, -0.0245678395, -0.0633880774", \
                        "0.0002734669, -0.0021333633, -0.0085820340, -0.0246703999, -0.0634862678", \
                        "0.0001213508, -0.0022607754, -0.0086720551, -0.0248140267, -0.0635366489", \
                        "0.0000204797, -0.0023698306, -0.0087730162, -0.0248761899, -0.0635925420", \
                        "0.0002362838, -0.0022074465, -0.0086942171, -0.0248605588, -0.0636602927");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0547071000, 0.0853057000, 0.1661030000, 0.3672710000, 0.8492220000", \
                        "0.0671301000, 0.0977371000, 0.1785410000, 0.3797010000, 0.8616470000", \
                        "0.1014420000, 0.1316260000, 0.2123970000, 0.4135280000, 0.8954570000", \
                        "0.1717190000, 0.2200110000, 0.3102750000, 0.5110910000, 0.9927560000", \
                        "0.2751110000, 0.3652610000, 0.5276190000, 0.7870740000, 1.2689100000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0733823000, 0.1154430000, 0.2263850000, 0.5030150000, 1.1657300000", \
                        "0.0725407000, 0.1153210000, 0.2263760000, 0.5030070000, 1.1657300000", \
                        "0.0771661000, 0.1155110000, 0.2263110000, 0.5030140000, 1.1657800000", \
                        "0.1147740000, 0.1533530000, 0.2409880000, 0.5027550000, 1.1657400000", \
                        "0.2069750000, 0.2603610000, 0.3660920000, 0.5743910000, 1.1698000000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0195383000, 0.0333833000, 0.0692959000, 0.1569820000, 0.3654770000", \
                        "0.0299965000, 0.0441570000, 0.0798937000, 0.1675410000, 0.3760180000", \
                        "0.0465117000, 0.0684824000, 0.1086960000, 0.1960670000, 0.4041800000", \
                        "0.0610510000, 0.0996016000, 0.1684660000, 0.2786210000, 0.4864950000", \
                        "0.0404316000, 0.1116090000, 0.2347900000, 0.4258050000, 0.7138420000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0294189000, 0.0489871000, 0.0969568000, 0.2133280000, 0.4914760000", \
                        "0.0326310000, 0.0486069000, 0.0964211000, 0.2132740000, 0.4914430000", \
                        "0.0492779000, 0.0641033000, 0.1011910000, 0.2126740000, 0.4914680000", \
                        "0.0882389000, 0.1085830000, 0.1505400000, 0.2381600000, 0.4920550000", \
                        "0.1734710000, 0.2043730000, 0.2674450000, 0.3804050000, 0.5894240000");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0183044000, 0.0354514000, 0.0801477000, 0.1910850000, 0.4568690000", \
                        "0.0172353000, 0.0304635000, 0.0746473000, 0.1858580000, 0.4516610000", \
                        "0.0132022000, 0.0276504000, 0.0665038000, 0.1727350000, 0.4378780000", \
                        "-0.0041409700, 0.0135270000, 0.0536191000, 0.1515020000, 0.4041130000", \
                        "-0.0671481000, -0.0426848000, 0.0097196200, 0.1143170000, 0.3475310000");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0591791000, 0.0794775000, 0.1290980000, 0.2495030000, 0.5365210000", \
                        "0.0494420000, 0.0700294000, 0.1203950000, 0.2413730000, 0.5286950000", \
                        "0.0144734000, 0.0380119000, 0.0945527000, 0.2161050000, 0.5036710000", \
                        "-0.0667462000, -0.0407403000, 0.0154150000, 0.1407060000, 0.4321720000", \
                        "-0.3063160000, -0.2715940000, -0.1962860000, -0.0520581000, 0.2343560000");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
