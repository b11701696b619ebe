library ("pollen_sc__ss_100C_1v60") {
    /* pollen_sc, characterized by pollen-audit (ngspice on the Magic R+C extraction). Generated: do not edit. */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.6);
    voltage_map("VPWR", 1.6);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("pollen_sc__buf_4") {
        leakage_power () {
            value : 2.857;
            when : "A";
        }
        leakage_power () {
            value : 11.3;
            when : "!A";
        }
        area : 12.79;
        cell_leakage_power : 7.08;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.002689;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002686;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002691;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.0239, 0.02254, 0.01821, 0.004179, -0.04248, -0.1955, -0.6902", \
                        "0.02383, 0.02247, 0.01814, 0.004111, -0.04255, -0.1955, -0.6903", \
                        "0.02372, 0.02239, 0.01802, 0.003972, -0.04268, -0.1957, -0.6904", \
                        "0.02375, 0.02232, 0.01801, 0.003785, -0.0429, -0.1959, -0.6906", \
                        "0.0234, 0.02207, 0.01736, 0.003401, -0.04335, -0.1961, -0.6906", \
                        "0.02544, 0.02332, 0.01872, 0.004573, -0.04216, -0.195, -0.6895", \
                        "0.02959, 0.02709, 0.02272, 0.00686, -0.03817, -0.1932, -0.6891");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.02014, 0.02163, 0.02643, 0.04183, 0.09036, 0.2446, 0.7404", \
                        "0.02007, 0.02156, 0.02637, 0.04176, 0.0903, 0.2446, 0.7404", \
                        "0.01998, 0.02144, 0.02625, 0.04162, 0.09016, 0.2445, 0.7403", \
                        "0.02, 0.02161, 0.02642, 0.04154, 0.0901, 0.2445, 0.7404", \
                        "0.0199, 0.02165, 0.02559, 0.03924, 0.08786, 0.2423, 0.7382", \
                        "0.02079, 0.02272, 0.02872, 0.04609, 0.09654, 0.2431, 0.7396", \
                        "0.02462, 0.02444, 0.03126, 0.03796, 0.09031, 0.2314, 0.724");
                }
            }
            max_capacitance : 0.5612;
            max_transition : 1.668;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.1365, 0.1406, 0.1516, 0.1785, 0.2404, 0.4046, 0.9157", \
                        "0.1414, 0.1454, 0.1565, 0.1833, 0.2453, 0.4095, 0.9206", \
                        "0.153, 0.157, 0.1681, 0.1949, 0.2569, 0.4211, 0.9322", \
                        "0.1808, 0.1848, 0.196, 0.2226, 0.2846, 0.4489, 0.96", \
                        "0.2445, 0.2485, 0.2596, 0.2858, 0.3488, 0.5132, 1.024", \
                        "0.3461, 0.3512, 0.366, 0.3932, 0.4653, 0.6351, 1.145", \
                        "0.4726, 0.4822, 0.4938, 0.5307, 0.6147, 0.8105, 1.321");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.1022, 0.1063, 0.1176, 0.1464, 0.2235, 0.4592, 1.216", \
                        "0.1075, 0.1116, 0.1229, 0.1517, 0.2288, 0.4645, 1.221", \
                        "0.12, 0.124, 0.1353, 0.1641, 0.2412, 0.4769, 1.233", \
                        "0.1495, 0.154, 0.165, 0.1935, 0.2704, 0.5061, 1.263", \
                        "0.2108, 0.2152, 0.2269, 0.2565, 0.3343, 0.5693, 1.326", \
                        "0.3049, 0.308, 0.3251, 0.3581, 0.4453, 0.6759, 1.431", \
                        "0.4412, 0.4437, 0.4592, 0.5057, 0.6162, 0.8457, 1.588");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.03103, 0.03376, 0.0416, 0.06311, 0.1257, 0.3314, 1.02", \
                        "0.03109, 0.03391, 0.04173, 0.06318, 0.1257, 0.3315, 1.02", \
                        "0.03187, 0.03421, 0.04209, 0.0634, 0.1259, 0.3315, 1.02", \
                        "0.03434, 0.03611, 0.04358, 0.06496, 0.127, 0.3317, 1.02", \
                        "0.0357, 0.03896, 0.04623, 0.07079, 0.1328, 0.3329, 1.02", \
                        "0.05184, 0.05949, 0.06916, 0.1012, 0.1498, 0.34, 1.022", \
                        "0.09097, 0.09936, 0.1045, 0.1331, 0.2569, 0.3907, 1.027");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001612, 0.005196, 0.01675, 0.054, 0.1741, 0.5612");
                    values("0.03078, 0.03403, 0.04403, 0.07527, 0.1795, 0.529, 1.662", \
                        "0.03099, 0.03412, 0.04413, 0.07531, 0.1795, 0.529, 1.662", \
                        "0.03163, 0.03517, 0.04483, 0.07558, 0.1796, 0.529, 1.662", \
                        "0.03462, 0.03813, 0.04754, 0.07619, 0.1797, 0.5291, 1.662", \
                        "0.04019, 0.04329, 0.05395, 0.08222, 0.1823, 0.5295, 1.663", \
                        "0.05751, 0.06293, 0.07607, 0.1147, 0.2004, 0.5291, 1.663", \
                        "0.09414, 0.09004, 0.1148, 0.1578, 0.2737, 0.5791, 1.668");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__decap_4") {
        leakage_power () {
            value : -0.0000002789;
        }
        area : 6.394;
        cell_leakage_power : -0.0000002789;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("pollen_sc__fill_1") {
        leakage_power () {
            value : 0;
        }
        area : 1.598;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("pollen_sc__fill_2") {
        leakage_power () {
            value : 0;
        }
        area : 3.197;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("pollen_sc__inv_1") {
        leakage_power () {
            value : 2.825;
            when : "A";
        }
        leakage_power () {
            value : 0.009373;
            when : "!A";
        }
        area : 4.795;
        cell_leakage_power : 1.417;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.002828;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.002826;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002831;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("-0.001147, -0.00215, -0.004927, -0.01249, -0.03281, -0.08715, -0.2323", \
                        "-0.001342, -0.002317, -0.00504, -0.01255, -0.03284, -0.08716, -0.2323", \
                        "-0.001576, -0.002553, -0.005228, -0.01267, -0.03289, -0.08718, -0.2323", \
                        "-0.001714, -0.002682, -0.005409, -0.01283, -0.03299, -0.08722, -0.2323", \
                        "-0.001547, -0.002651, -0.005489, -0.01294, -0.03309, -0.08728, -0.2323", \
                        "-0.0008707, -0.002024, -0.005043, -0.01278, -0.03313, -0.08733, -0.2324", \
                        "0.001579, 0.0002077, -0.003195, -0.01155, -0.03247, -0.08701, -0.2322");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.007533, 0.008685, 0.01164, 0.01933, 0.03973, 0.0941, 0.2393", \
                        "0.007352, 0.008505, 0.0115, 0.01925, 0.03968, 0.09408, 0.2393", \
                        "0.00719, 0.008325, 0.01131, 0.01911, 0.0396, 0.09403, 0.2392", \
                        "0.007255, 0.008298, 0.01115, 0.01892, 0.03945, 0.09394, 0.2392", \
                        "0.007521, 0.008597, 0.01139, 0.01888, 0.03927, 0.09376, 0.239", \
                        "0.008447, 0.009426, 0.01217, 0.01966, 0.03928, 0.09361, 0.2388", \
                        "0.01106, 0.01194, 0.01443, 0.02134, 0.04113, 0.09385, 0.2387");
                }
            }
            max_capacitance : 0.1813;
            max_transition : 2.081;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.02375, 0.0284, 0.0403, 0.0713, 0.1534, 0.3724, 0.9571", \
                        "0.02862, 0.03336, 0.04543, 0.07663, 0.1589, 0.3779, 0.9626", \
                        "0.04028, 0.0455, 0.05762, 0.08905, 0.1715, 0.3906, 0.9753", \
                        "0.05832, 0.06671, 0.08412, 0.1182, 0.2007, 0.42, 1.005", \
                        "0.08482, 0.09825, 0.1255, 0.1774, 0.2687, 0.4879, 1.073", \
                        "0.1221, 0.1433, 0.1864, 0.268, 0.4072, 0.6458, 1.23", \
                        "0.1734, 0.2048, 0.2718, 0.4002, 0.62, 0.9748, 1.595");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.03027, 0.03712, 0.05466, 0.1002, 0.2208, 0.5421, 1.4", \
                        "0.03474, 0.04158, 0.05925, 0.1051, 0.2258, 0.5473, 1.405", \
                        "0.04654, 0.05324, 0.07075, 0.1167, 0.2376, 0.5592, 1.417", \
                        "0.06604, 0.07652, 0.09842, 0.1444, 0.2653, 0.587, 1.445", \
                        "0.0903, 0.1068, 0.1425, 0.2071, 0.3305, 0.6516, 1.51", \
                        "0.1169, 0.1428, 0.1982, 0.3024, 0.4777, 0.8022, 1.659", \
                        "0.1434, 0.1802, 0.2607, 0.4214, 0.7015, 1.148, 2.006");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.01655, 0.02231, 0.03775, 0.07904, 0.1893, 0.4837, 1.27", \
                        "0.01672, 0.02245, 0.03784, 0.07908, 0.1893, 0.4837, 1.27", \
                        "0.0208, 0.02506, 0.03897, 0.07929, 0.1894, 0.4837, 1.27", \
                        "0.03679, 0.04162, 0.05157, 0.08493, 0.1898, 0.4838, 1.27", \
                        "0.05894, 0.06882, 0.08433, 0.12, 0.2036, 0.4849, 1.27", \
                        "0.1035, 0.1162, 0.141, 0.1936, 0.2835, 0.5135, 1.272", \
                        "0.1832, 0.2039, 0.243, 0.3195, 0.4554, 0.6804, 1.315");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813");
                    values("0.02721, 0.03656, 0.06162, 0.1287, 0.3077, 0.7858, 2.063", \
                        "0.02723, 0.03654, 0.06166, 0.1287, 0.3077, 0.7859, 2.063", \
                        "0.03127, 0.03871, 0.06189, 0.1287, 0.3077, 0.7859, 2.063", \
                        "0.05139, 0.05717, 0.07431, 0.1313, 0.3079, 0.786, 2.063", \
                        "0.08176, 0.09375, 0.1158, 0.1652, 0.3151, 0.786, 2.063", \
                        "0.1324, 0.1512, 0.1887, 0.2602, 0.3866, 0.7971, 2.063", \
                        "0.2215, 0.2471, 0.3094, 0.4214, 0.6123, 0.9527, 2.081");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__inv_4") {
        leakage_power () {
            value : 11.29;
            when : "A";
        }
        leakage_power () {
            value : 0.03171;
            when : "!A";
        }
        area : 9.59;
        cell_leakage_power : 5.663;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.01044;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.01044;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01045;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("-0.005502, -0.006689, -0.0108, -0.0251, -0.07257, -0.2265, -0.7232", \
                        "-0.006305, -0.007478, -0.01149, -0.0255, -0.07272, -0.2266, -0.7232", \
                        "-0.006924, -0.008204, -0.01235, -0.02619, -0.07306, -0.2267, -0.7233", \
                        "-0.007291, -0.008378, -0.0126, -0.02691, -0.07361, -0.2269, -0.7234", \
                        "-0.006296, -0.007932, -0.01266, -0.02704, -0.07406, -0.2272, -0.7235", \
                        "-0.002545, -0.004489, -0.009511, -0.02536, -0.07328, -0.2273, -0.7236", \
                        "0.007594, 0.005413, -0.0005863, -0.0179, -0.06927, -0.225, -0.7228");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.02341, 0.02511, 0.03025, 0.04571, 0.09388, 0.2482, 0.7456", \
                        "0.02291, 0.02453, 0.0296, 0.04522, 0.09365, 0.2481, 0.7455", \
                        "0.02264, 0.02414, 0.02898, 0.04452, 0.09318, 0.2479, 0.7454", \
                        "0.02299, 0.02475, 0.02927, 0.04387, 0.09251, 0.2475, 0.7451", \
                        "0.02453, 0.02578, 0.03003, 0.0454, 0.09179, 0.2468, 0.7446", \
                        "0.02878, 0.02993, 0.03418, 0.04708, 0.09615, 0.2461, 0.7438", \
                        "0.03949, 0.04033, 0.04441, 0.05745, 0.1025, 0.2518, 0.7434");
                }
            }
            max_capacitance : 0.5631;
            max_transition : 1.709;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.02062, 0.02239, 0.02772, 0.04369, 0.09338, 0.2524, 0.7646", \
                        "0.02525, 0.02704, 0.03241, 0.04861, 0.09851, 0.2576, 0.7699", \
                        "0.03534, 0.03763, 0.04433, 0.06078, 0.1109, 0.2702, 0.7825", \
                        "0.04961, 0.05317, 0.06332, 0.08762, 0.14, 0.2994, 0.8118", \
                        "0.07006, 0.0757, 0.09191, 0.1294, 0.2047, 0.3674, 0.8796", \
                        "0.09743, 0.1067, 0.1313, 0.1888, 0.3077, 0.5238, 1.037", \
                        "0.1373, 0.149, 0.1867, 0.2785, 0.4548, 0.7987, 1.401");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.02462, 0.02726, 0.03524, 0.059, 0.1326, 0.3683, 1.127", \
                        "0.02906, 0.03161, 0.03945, 0.06335, 0.1373, 0.3731, 1.132", \
                        "0.03987, 0.04294, 0.051, 0.07458, 0.1488, 0.3848, 1.144", \
                        "0.05372, 0.05874, 0.07207, 0.1022, 0.1761, 0.4123, 1.172", \
                        "0.06971, 0.07733, 0.09793, 0.1467, 0.241, 0.4766, 1.236", \
                        "0.08581, 0.09682, 0.128, 0.2029, 0.3527, 0.6271, 1.384", \
                        "0.09884, 0.1155, 0.158, 0.2677, 0.5001, 0.9299, 1.733");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.01053, 0.0125, 0.01901, 0.03989, 0.1068, 0.3221, 1.016", \
                        "0.01096, 0.01289, 0.01918, 0.03993, 0.1068, 0.3222, 1.016", \
                        "0.0169, 0.01815, 0.02269, 0.04065, 0.107, 0.3222, 1.016", \
                        "0.02914, 0.03274, 0.04095, 0.05335, 0.1093, 0.3224, 1.016", \
                        "0.04857, 0.05407, 0.0638, 0.09141, 0.1366, 0.3242, 1.017", \
                        "0.08848, 0.09414, 0.1126, 0.1578, 0.2316, 0.3794, 1.019", \
                        "0.1611, 0.1743, 0.1979, 0.2529, 0.4017, 0.5949, 1.1");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001613, 0.005202, 0.01678, 0.05412, 0.1746, 0.5631");
                    values("0.01759, 0.02085, 0.03136, 0.06531, 0.1747, 0.5274, 1.665", \
                        "0.01771, 0.02087, 0.0314, 0.06531, 0.1747, 0.5275, 1.665", \
                        "0.02467, 0.02636, 0.03475, 0.06556, 0.1747, 0.5275, 1.665", \
                        "0.04251, 0.04631, 0.05469, 0.07766, 0.175, 0.5276, 1.665", \
                        "0.06818, 0.07368, 0.08874, 0.1248, 0.1997, 0.528, 1.665", \
                        "0.1089, 0.1154, 0.1432, 0.2017, 0.3033, 0.5621, 1.666", \
                        "0.1835, 0.199, 0.2271, 0.3222, 0.5008, 0.7831, 1.709");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("pollen_sc__tiehilo_1") {
        leakage_power () {
            value : 0.0000001443;
        }
        area : 6.394;
        cell_leakage_power : 0.0000001443;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("pollen_sc__welltap") {
        leakage_power () {
            value : 0;
        }
        area : 3.197;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
