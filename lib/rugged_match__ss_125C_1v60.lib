library ("rugged_match__ss_125C_1v60") {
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
    nom_voltage : 1.6000000000;
    nom_temperature : 125.0000000000;
    operating_conditions ("ss_125C_1v60") {
        process : 1;
        voltage : 1.6000000000;
        temperature : 125.0000000000;
    }
    default_operating_conditions : "ss_125C_1v60";
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6000000000);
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
            value : 0.0116732000;
        }
        leakage_power () {
            when : "!A&EN&!ENB";
            value : 0.0175757000;
        }
        leakage_power () {
            when : "A&!EN&ENB";
            value : 0.0117394000;
        }
        leakage_power () {
            when : "A&EN&!ENB";
            value : 0.0394711000;
        }
        cell_leakage_power : 0.0201148500;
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
            capacitance : 0.0019515719;
            rise_capacitance : 0.0019540625;
            fall_capacitance : 0.0019490812;
            internal_power () {
                when : "!EN&ENB";
                rise_power ("energy_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    values ("-0.0022016346, -0.0022423253, -0.0022721272, -0.0022883826, -0.0022988279");
                }
                fall_power ("energy_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    values ("0.0023242754, 0.0023248247, 0.0023257728, 0.0023264373, 0.0023262619");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0012883313;
            rise_capacitance : 0.0013473938;
            fall_capacitance : 0.0012292687;
        }
        pin ("ENB") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015272500;
            rise_capacitance : 0.0014943000;
            fall_capacitance : 0.0015602000;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015112999;
            rise_capacitance : 0.0015113350;
            fall_capacitance : 0.0015112647;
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
                    values ("0.1273440000, 0.1703980000, 0.2836470000, 0.5651950000, 1.2392000000", \
                        "0.1402460000, 0.1835670000, 0.2971880000, 0.5789760000, 1.2531000000", \
                        "0.1747640000, 0.2182850000, 0.3321770000, 0.6144390000, 1.2888500000", \
                        "0.2597730000, 0.3064850000, 0.4206850000, 0.7032790000, 1.3780300000", \
                        "0.4203990000, 0.4916400000, 0.6436130000, 0.9441990000, 1.6200600000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.1037670000, 0.1617720000, 0.3156830000, 0.6994130000, 1.6191400000", \
                        "0.1037750000, 0.1617870000, 0.3156930000, 0.6994270000, 1.6190300000", \
                        "0.1038630000, 0.1617450000, 0.3157090000, 0.6994710000, 1.6191100000", \
                        "0.1198130000, 0.1716270000, 0.3175010000, 0.6994930000, 1.6189200000", \
                        "0.1961100000, 0.2532080000, 0.3871670000, 0.7238760000, 1.6192300000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0790603000, 0.1052710000, 0.1722460000, 0.3359190000, 0.7253190000", \
                        "0.0904803000, 0.1167720000, 0.1838350000, 0.3475590000, 0.7369980000", \
                        "0.1180000000, 0.1444650000, 0.2118460000, 0.3758250000, 0.7654750000", \
                        "0.1850450000, 0.2175530000, 0.2908620000, 0.4556610000, 0.8461680000", \
                        "0.3038640000, 0.3572240000, 0.4668270000, 0.6714410000, 1.0718100000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0647719000, 0.0975041000, 0.1842730000, 0.4010530000, 0.9208600000", \
                        "0.0647433000, 0.0975079000, 0.1842850000, 0.4010640000, 0.9209220000", \
                        "0.0657239000, 0.0976244000, 0.1842750000, 0.4010800000, 0.9208710000", \
                        "0.0883512000, 0.1180610000, 0.1947940000, 0.4020280000, 0.9209090000", \
                        "0.1570100000, 0.1943310000, 0.2769900000, 0.4594610000, 0.9333920000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "EN&!ENB";
                rise_power ("energy_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0085475453, 0.0105304505, 0.0156477358, 0.0282679990, 0.0592546267", \
                        "0.0084668830, 0.0104629482, 0.0155982335, 0.0282375967, 0.0592216244", \
                        "0.0083934669, 0.0102853641, 0.0155434273, 0.0282227905, 0.0591996182", \
                        "0.0082670989, 0.0102705465, 0.0154815097, 0.0282264729, 0.0591706006", \
                        "0.0083071891, 0.0102330077, 0.0153641893, 0.0282394231, 0.0583207348");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0005289822, -0.0012745543, -0.0063751282, -0.0191415978, -0.0497180989", \
                        "0.0004397410, -0.0013662355, -0.0064592694, -0.0192215790, -0.0497963001", \
                        "0.0003439587, -0.0015487030, -0.0065287726, -0.0192723822, -0.0498410433", \
                        "0.0002598705, -0.0016242012, -0.0066155618, -0.0193309714, -0.0498803425", \
                        "0.0003052075, -0.0016024962, -0.0066891201, -0.0193744374, -0.0499960905");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0774558000, 0.1204130000, 0.2336120000, 0.5151280000, 1.1891400000", \
                        "0.0896735000, 0.1326420000, 0.2458530000, 0.5273710000, 1.2013700000", \
                        "0.1234850000, 0.1664170000, 0.2796190000, 0.5611240000, 1.2350900000", \
                        "0.2062610000, 0.2623840000, 0.3772000000, 0.6585240000, 1.3322700000", \
                        "0.3274680000, 0.4333550000, 0.6240540000, 0.9346490000, 1.6078200000");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.1034530000, 0.1616670000, 0.3156800000, 0.6994240000, 1.6191500000", \
                        "0.1030160000, 0.1615860000, 0.3156710000, 0.6994470000, 1.6191000000", \
                        "0.1028200000, 0.1600360000, 0.3156980000, 0.6994750000, 1.6190000000", \
                        "0.1415050000, 0.1863460000, 0.3199170000, 0.6994920000, 1.6190100000", \
                        "0.2473180000, 0.3095920000, 0.4376600000, 0.7373570000, 1.6192500000");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0361963000, 0.0621681000, 0.1291590000, 0.2929110000, 0.6823650000", \
                        "0.0480284000, 0.0739696000, 0.1408500000, 0.3045920000, 0.6940250000", \
                        "0.0778772000, 0.1061080000, 0.1728430000, 0.3363940000, 0.7252920000", \
                        "0.1270960000, 0.1762600000, 0.2643200000, 0.4285160000, 0.8171180000", \
                        "0.1842980000, 0.2745250000, 0.4315290000, 0.6766110000, 1.0782200000");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0593867000, 0.0947573000, 0.1838670000, 0.4010380000, 0.9208890000", \
                        "0.0583145000, 0.0930317000, 0.1836620000, 0.4010580000, 0.9209000000", \
                        "0.0721981000, 0.0987235000, 0.1818520000, 0.4010520000, 0.9208460000", \
                        "0.1188140000, 0.1462450000, 0.2107250000, 0.4024100000, 0.9209100000", \
                        "0.2262510000, 0.2644540000, 0.3467680000, 0.5084900000, 0.9407730000");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0154483000, 0.0330122000, 0.0793286000, 0.1948000000, 0.4717830000", \
                        "0.0133947000, 0.0269866000, 0.0715959000, 0.1872220000, 0.4642950000", \
                        "-0.0023523000, 0.0139411000, 0.0554260000, 0.1656560000, 0.4423200000", \
                        "-0.0606671000, -0.0389483000, 0.0087856300, 0.1160130000, 0.3820200000", \
                        "-0.2440750000, -0.2142340000, -0.1491270000, -0.0218675000, 0.2384710000");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1200000000, 0.3500000000, 1.0000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0060000000, 0.0160000000, 0.0400000000");
                    values ("0.0614953000, 0.0822451000, 0.1340090000, 0.2603960000, 0.5621600000", \
                        "0.0520716000, 0.0728232000, 0.1248240000, 0.2514680000, 0.5533550000", \
                        "0.0147557000, 0.0394712000, 0.0989683000, 0.2252590000, 0.5270860000", \
                        "-0.0804835000, -0.0509989000, 0.0114208000, 0.1453930000, 0.4517910000", \
                        "-0.3702160000, -0.3291230000, -0.2405840000, -0.0755051000, 0.2376660000");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
